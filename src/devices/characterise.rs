//! Runs the device characterisation decks in ngspice.

use std::path::PathBuf;

use clap::Args;

#[derive(Args, Debug)]
pub struct Options {
    /// Sizing whose device geometries are characterised
    #[arg(long, default_value = crate::sizing::DEFAULT_PATH)]
    pub sizing: PathBuf,
    /// Limits file whose corners are run
    #[arg(long, default_value = crate::corners::LIMITS_PATH)]
    pub limits: PathBuf,
    /// File to write
    #[arg(long, default_value = super::DEFAULT_PATH)]
    pub out: PathBuf,
}

pub fn run(_kit: &str, _options: &Options) -> Result<(), String> {
    Err("slate devices is not built yet".to_string())
}
