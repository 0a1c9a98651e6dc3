use std::process::{Command, Output};

/// Runs the built `slate` from the project's root.
pub fn slate(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_slate"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("slate runs")
}
