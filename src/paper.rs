//! The paper's switch criterion recomputed on this kit's device figures.

use std::path::PathBuf;

use clap::Args;

#[derive(Args, Debug)]
pub struct Options {
    /// Device figures to read
    #[arg(long, default_value = crate::devices::DEFAULT_PATH)]
    pub devices: PathBuf,
    /// Corner of the device figures
    #[arg(long, default_value = "tt")]
    pub corner: String,
    /// Print JSON instead of a table
    #[arg(long)]
    pub json: bool,
}

pub fn run(_kit: &str, _options: &Options) -> Result<(), String> {
    Err("slate paper is not built yet".to_string())
}
