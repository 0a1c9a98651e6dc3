//! First-order equations of the sample-and-hold cells.

use std::path::PathBuf;

use clap::Args;

#[derive(Args, Debug)]
pub struct Options {
    /// Sizing to evaluate
    #[arg(long, default_value = crate::sizing::DEFAULT_PATH)]
    pub sizing: PathBuf,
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
    Err("slate equations is not built yet".to_string())
}
