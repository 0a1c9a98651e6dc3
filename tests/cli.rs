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
fn the_array_file_holds_every_cell_it_places() {
    let out = scratch("array");
    let output = slate(&["layout", "--cell", "sampler_array", "--out", out.to_str().unwrap()]);
    assert!(output.status.success(), "{}", stderr(&output));
    let library = gds21::GdsLibrary::load(out.join("sampler_array.gds")).unwrap();
    let names: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(names.len(), 3 + 8 + 2 + 1, "{names:?}");
    let top = library.structs.iter().find(|s| s.name == "sampler_array").unwrap();
    let placed: Vec<&str> = top
        .elems
        .iter()
        .filter_map(|e| match e {
            gds21::GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
            _ => None,
        })
        .collect();
    assert_eq!(placed.len(), 8 * 5 + 2);
    assert!(placed.iter().all(|name| names.contains(name)), "{placed:?}");
    assert_eq!(fs::read_dir(&out).unwrap().count(), 1);
}

#[test]
fn every_cell_of_the_floorplan_is_drawn() {
    let out = scratch("floorplan");
    let output = slate(&["layout", "--out", out.to_str().unwrap()]);
    assert!(output.status.success(), "{}", stderr(&output));
    let mut cells = vec![
        "sh_cell",
        "sh_cell_ref",
        "hold_cell",
        "strap_end",
        "bias_tap",
        "sampler_array",
    ]
    .into_iter()
    .map(String::from)
    .collect::<Vec<_>>();
    cells.extend((0..8).map(|k| format!("sel_strap_{k}")));
    for cell in &cells {
        assert!(
            fs::metadata(out.join(format!("{cell}.gds"))).unwrap().len() > 500,
            "{cell}"
        );
    }
    assert_eq!(fs::read_dir(&out).unwrap().count(), cells.len());
}

#[test]
fn sizes_a_cell_cannot_take_are_refused_and_nothing_is_written() {
    for (case, cell, says) in [
        ("sizing_short_nmos", "sh_cell", "below the kit's least length"),
        (
            "sizing_narrow_reference",
            "sh_cell_ref",
            "load w over reference_scale 2 is 0.295 um",
        ),
        (
            "sizing_narrow_dummy",
            "hold_cell",
            "stage2.dummy w = 0.295 um is below the kit's least width",
        ),
        (
            "sizing_short_transfer",
            "hold_cell",
            "stage2.switch l = 0.395 um is below the kit's least length",
        ),
        (
            "sizing_small_c2",
            "hold_cell",
            "stage2.c2_ff = 0.5 fF is below the kit's least MIM capacitor",
        ),
        ("sizing_narrow_master", "bias_tap", "master mirror's width"),
    ] {
        for command in ["netlist", "layout"] {
            let out = scratch(&format!("{case}_{command}"));
            let sizing = format!("tests/cases/{case}.toml");
            let output = slate(&[
                command,
                "--cell",
                cell,
                "--sizing",
                &sizing,
                "--out",
                out.to_str().unwrap(),
            ]);
            assert!(!output.status.success(), "{case} {command}");
            assert!(stderr(&output).contains(says), "{case} {command}: {}", stderr(&output));
            assert!(!out.exists(), "{case} {command}");
        }
    }
}

#[test]
fn straps_follow_the_channel_count() {
    let out = scratch("two_channels");
    let output = slate(&["layout", "--channels", "2", "--out", out.to_str().unwrap()]);
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(out.join("sel_strap_1.gds").is_file());
    assert!(!out.join("sel_strap_2.gds").exists());

    let refused = scratch("strap_past_the_end");
    for command in ["netlist", "layout"] {
        let output = slate(&[
            command,
            "--channels",
            "2",
            "--cell",
            "sel_strap_2",
            "--out",
            refused.to_str().unwrap(),
        ]);
        assert!(!output.status.success(), "{command}");
        assert!(
            stderr(&output).contains("unknown cell 'sel_strap_2'"),
            "{}",
            stderr(&output)
        );
        let output = slate(&[command, "--channels", "0", "--out", refused.to_str().unwrap()]);
        assert!(!output.status.success(), "{command}");
        assert!(stderr(&output).contains("at least one channel"), "{}", stderr(&output));
    }
    assert!(!refused.exists());
}

#[test]
fn the_committed_floorplan_figures_are_those_of_the_sizing() {
    let out = scratch("report");
    let report = out.join("floorplan_figures.rst");
    let output = slate(&[
        "layout",
        "--out",
        out.to_str().unwrap(),
        "--report",
        report.to_str().unwrap(),
    ]);
    assert!(output.status.success(), "{}", stderr(&output));
    let committed = fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/doc/floorplan_figures.rst")).unwrap();
    assert_eq!(
        fs::read_to_string(&report).unwrap(),
        committed,
        "doc/floorplan_figures.rst is stale; run make floorplan"
    );
}

#[test]
fn a_report_is_refused_by_slate_netlist() {
    let out = scratch("netlist_report");
    let output = slate(&["netlist", "--report", "x.rst", "--out", out.to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("--report"), "{}", stderr(&output));
    assert!(!out.exists());
}
