mod common;

use common::slate;

const FIXTURE: &str = "tests/cases/devices_fixture.toml";
const SIZING: &str = "tests/cases/equations_sizing.toml";
const SPLIT: &str = "tests/cases/split_fixture.toml";

fn refused(args: &[&str], message: &str) {
    let output = slate(args);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{args:?} passed");
    assert!(output.stdout.is_empty(), "{args:?} printed figures");
    assert!(stderr.contains(message), "{args:?}: {stderr}");
}

#[test]
fn equations_json_is_one_object() {
    let output = slate(&[
        "equations",
        "--split",
        SPLIT,
        "--devices",
        FIXTURE,
        "--sizing",
        SIZING,
        "--corner",
        "ff_cold",
        "--json",
    ]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let value: serde_json::Value = serde_json::from_slice(&output.stdout).unwrap();
    assert_eq!(value["corner"], "ff_cold");
    assert_eq!(value["temp_c"].as_f64(), Some(-40.0));
    assert_eq!(value["ron_c"]["points"].as_array().unwrap().len(), 5);
}

#[test]
fn equations_table_is_printed() {
    let output = slate(&[
        "equations",
        "--split",
        SPLIT,
        "--devices",
        FIXTURE,
        "--sizing",
        SIZING,
        "--follower-current-na",
        "300",
    ]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(text.contains("worst 4.305 ns at 2.4 V"), "{text}");
    assert!(text.contains("Follower at 300.0 nA on 140.00 fF"), "{text}");
}

#[test]
fn paper_json_is_one_object() {
    let output = slate(&["paper", "--devices", FIXTURE, "--json"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let value: serde_json::Value = serde_json::from_slice(&output.stdout).unwrap();
    assert_eq!(value["paper_period_ns"].as_f64(), Some(7.7));
}

#[test]
fn bad_device_figures_fail_with_a_message() {
    let missing = "tests/cases/devices_missing.toml";
    refused(
        &["equations", "--split", SPLIT, "--devices", missing, "--sizing", SIZING],
        "cannot read device figures",
    );
    refused(&["paper", "--devices", missing], "cannot read device figures");
    let garbled = "tests/cases/devices_garbled.toml";
    refused(
        &["equations", "--split", SPLIT, "--devices", garbled, "--sizing", SIZING],
        "cannot parse device figures",
    );
    refused(&["paper", "--devices", garbled], "cannot parse device figures");
    refused(
        &[
            "equations",
            "--split",
            SPLIT,
            "--devices",
            FIXTURE,
            "--sizing",
            SIZING,
            "--corner",
            "ss_hot",
        ],
        "no device figures for corner 'ss_hot'",
    );
    refused(
        &["paper", "--devices", FIXTURE, "--corner", "ss_hot"],
        "no device figures for corner 'ss_hot'",
    );
    refused(
        &["--kit", "nokit", "paper", "--devices", FIXTURE],
        "unknown kit 'nokit'",
    );
}

#[test]
fn figures_of_another_sizing_fail_with_a_message() {
    refused(
        &[
            "equations",
            "--split",
            SPLIT,
            "--devices",
            FIXTURE,
            "--sizing",
            "tests/cases/equations_sizing_wider_follower.toml",
        ],
        "the figures of follower were taken at 4/1 um, not 5/1 um",
    );
}

#[test]
fn bad_split_fractions_fail_with_a_message() {
    fn with(split: &str) -> [&str; 7] {
        ["equations", "--devices", FIXTURE, "--sizing", SIZING, "--split", split]
    }
    refused(
        &with("tests/cases/split_missing.toml"),
        "cannot read split fractions tests/cases/split_missing.toml",
    );
    refused(
        &with("tests/cases/split_garbled.toml"),
        "cannot parse split fractions tests/cases/split_garbled.toml",
    );
}

#[test]
fn no_split_leaves_out_only_the_split_steps() {
    let output = slate(&[
        "equations",
        "--devices",
        FIXTURE,
        "--sizing",
        SIZING,
        "--split",
        "tests/cases/split_missing.toml",
        "--no-split",
        "--json",
    ]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let value: serde_json::Value = serde_json::from_slice(&output.stdout).unwrap();
    assert!(value["stage2_driven"].is_null());
    assert_eq!(value["stage2_terms"].as_array().unwrap().len(), 3);
    assert_eq!(value["startup"]["scales"].as_array().unwrap().len(), 3);
}

#[test]
fn bad_sizer_settings_fail_with_a_message() {
    fn with(settings: &str) -> [&str; 9] {
        [
            "equations",
            "--split",
            SPLIT,
            "--devices",
            FIXTURE,
            "--sizing",
            SIZING,
            "--settings",
            settings,
        ]
    }
    refused(
        &with("tests/cases/sizer_settings_missing.toml"),
        "cannot read sizer settings tests/cases/sizer_settings_missing.toml",
    );
    refused(
        &with("tests/cases/sizer_settings_garbled.toml"),
        "cannot parse sizer settings tests/cases/sizer_settings_garbled.toml",
    );
}

#[test]
fn stage2_noise_takes_the_settings_noise_factor() {
    let output = slate(&[
        "equations",
        "--split",
        SPLIT,
        "--devices",
        FIXTURE,
        "--sizing",
        SIZING,
        "--settings",
        "tests/cases/sizer_settings.toml",
        "--json",
    ]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let value: serde_json::Value = serde_json::from_slice(&output.stdout).unwrap();
    assert_eq!(value["noise_stage2"]["gamma"].as_f64(), Some(0.667));
    assert_eq!(value["noise_stage2"]["sides"].as_array().unwrap().len(), 3);
}
