mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Output;

use common::slate;

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&dir);
    dir
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn netlist_and_layout_are_written() {
    let out = scratch("written");
    let text = out.to_str().unwrap();
    assert!(slate(&["netlist", "--out", text]).status.success());
    assert!(slate(&["layout", "--out", text]).status.success());
    let netlist = fs::read_to_string(out.join("sh_cell.spice")).unwrap();
    assert!(netlist.contains(".subckt sh_cell vdd vss in sel selb vbp hold out"));
    assert!(fs::metadata(out.join("sh_cell.gds")).unwrap().len() > 1000);
}

#[test]
fn layout_is_the_same_every_time() {
    let (first, second) = (scratch("first"), scratch("second"));
    assert!(slate(&["layout", "--out", first.to_str().unwrap()]).status.success());
    assert!(slate(&["layout", "--out", second.to_str().unwrap()]).status.success());
    assert_eq!(
        fs::read(first.join("sh_cell.gds")).unwrap(),
        fs::read(second.join("sh_cell.gds")).unwrap()
    );
}

#[test]
fn unknown_cell_is_refused_and_nothing_is_written() {
    let out = scratch("unknown");
    let output = slate(&["layout", "--cell", "no_such_cell", "--out", out.to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(
        stderr(&output).contains("unknown cell 'no_such_cell'"),
        "{}",
        stderr(&output)
    );
    assert!(!out.exists());
}

#[test]
fn wrong_kit_is_refused() {
    let out = scratch("nokit");
    let output = slate(&["--kit", "nokit", "netlist", "--out", out.to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("unknown kit 'nokit'"), "{}", stderr(&output));
    assert!(!out.exists());
}

#[test]
fn size_under_the_minimum_is_refused_and_nothing_is_written() {
    let out = scratch("short");
    let output = slate(&[
        "netlist",
        "--sizing",
        "tests/cases/sizing_short_nmos.toml",
        "--out",
        out.to_str().unwrap(),
    ]);
    assert!(!output.status.success());
    assert!(
        stderr(&output).contains("below the kit's least length"),
        "{}",
        stderr(&output)
    );
    assert!(!out.exists());
}

#[test]
fn garbled_sizing_is_refused() {
    let out = scratch("garbled");
    for case in [
        "tests/cases/sizing_garbled.toml",
        "tests/cases/sizing_unknown_key.toml",
        "tests/cases/no_such_file.toml",
    ] {
        let output = slate(&["layout", "--sizing", case, "--out", out.to_str().unwrap()]);
        assert!(!output.status.success(), "{case}");
        assert!(stderr(&output).contains("sizing"), "{case}: {}", stderr(&output));
    }
    assert!(!out.exists());
}

#[test]
fn unwritable_folder_is_refused_and_old_file_is_kept() {
    let out = scratch("unwritable");
    fs::create_dir_all(&out).unwrap();
    fs::write(out.join("sh_cell.spice"), "kept\n").unwrap();

    // A plain file in the way of the output folder cannot be written through.
    let blocked = out.join("sh_cell.spice").join("inside");
    let output = slate(&["netlist", "--out", blocked.to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("output folder"), "{}", stderr(&output));
    assert_eq!(fs::read_to_string(out.join("sh_cell.spice")).unwrap(), "kept\n");
    let leftovers: Vec<_> = fs::read_dir(&out).unwrap().collect();
    assert_eq!(leftovers.len(), 1);
}

#[test]
fn every_cell_netlist_and_the_array_are_written() {
    let out = scratch("netlists");
    let output = slate(&["netlist", "--out", out.to_str().unwrap()]);
    assert!(output.status.success(), "{}", stderr(&output));
    for cell in ["sh_cell", "hold_cell", "bias_tap", "sampler_array"] {
        assert!(out.join(format!("{cell}.spice")).is_file(), "{cell}");
    }
    let array = fs::read_to_string(out.join("sampler_array.spice")).unwrap();
    assert!(array.contains(".subckt sampler_array vdd vss vin vref ibias sel[0]"));
    assert!(array.contains("outr[7]\n"));
}

#[test]
fn an_array_of_no_channel_is_refused_and_nothing_is_written() {
    let out = scratch("no_channel");
    let output = slate(&["netlist", "--channels", "0", "--out", out.to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("at least one channel"), "{}", stderr(&output));
    assert!(!out.exists());
}

#[test]
fn a_cell_without_a_layout_is_refused_by_slate_layout() {
    let out = scratch("no_layout");
    let output = slate(&["layout", "--cell", "hold_cell", "--out", out.to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(
        stderr(&output).contains("unknown cell 'hold_cell'"),
        "{}",
        stderr(&output)
    );
    assert!(!out.exists());
}
