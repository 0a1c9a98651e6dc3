//! The paper's switch criterion recomputed on this kit's device figures: its own cell,
//! 1.8/0.6 um switches onto 200 fF at 3.3 V ("An Analog Decoder for (8,4) Hamming Code
//! with Serial Input Interface", Section 4).

use clap::Args;
use serde::Serialize;

use crate::devices::Devices;
use crate::equations::{self, PAPER_CLOCK_FACTOR};
use crate::kit::Kit;

#[derive(Args, Debug)]
pub struct Options {
    #[command(flatten)]
    pub source: equations::Source,
}

const SWITCH_W_UM: f64 = 1.8;
const SWITCH_L_UM: f64 = 0.6;
const HOLD_FF: f64 = 200.0;
const VDD: f64 = 3.3;
const PAPER_RON_C_NS: f64 = 0.384;
const PAPER_PERIOD_NS: f64 = 7.7;

#[derive(Clone, Debug, Serialize)]
pub struct Paper {
    pub corner: String,
    pub ron_c_ns: f64,
    pub worst_vin: f64,
    pub period_ns: f64,
    pub paper_ron_c_ns: f64,
    pub paper_period_ns: f64,
}

pub fn run(kit: &str, options: &Options) -> Result<(), String> {
    let kit = Kit::from_env(kit).map_err(|e| e.to_string())?;
    let devices = equations::read_devices(&options.source.devices, &kit.name)?;
    let paper = evaluate(&devices, &options.source.corner)?;
    if options.source.json {
        let text = serde_json::to_string(&paper).map_err(|e| format!("cannot write JSON: {e}"))?;
        println!("{text}");
    } else {
        println!(
            "The paper's cell ({SWITCH_W_UM}/{SWITCH_L_UM} um switches, {HOLD_FF} fF, {VDD} V) at corner {}",
            paper.corner
        );
        println!("  {:<26} {:>10} {:>10}", "", "this kit", "paper");
        println!(
            "  {:<26} {:>10.3} {:>10.3}",
            "worst Ron·C, ns", paper.ron_c_ns, paper.paper_ron_c_ns
        );
        println!(
            "  {:<26} {:>10.2} {:>10.2}",
            "clock period 20 Ron·C, ns", paper.period_ns, paper.paper_period_ns
        );
        println!(
            "  worst at vin = {} V, over {} to {} V",
            paper.worst_vin,
            equations::RON_INPUTS[0],
            equations::RON_INPUTS[4]
        );
    }
    Ok(())
}

pub fn evaluate(devices: &Devices, corner: &str) -> Result<Paper, String> {
    let figures = devices.corner(corner)?;
    let switch_n = figures.device("paper_n", SWITCH_W_UM, SWITCH_L_UM)?;
    let switch_p = figures.device("paper_p", SWITCH_W_UM, SWITCH_L_UM)?;
    let ron_c = equations::ron_c(switch_n, switch_p, &devices.vsb, VDD, HOLD_FF)?;
    Ok(Paper {
        corner: figures.name.clone(),
        ron_c_ns: ron_c.worst_ns,
        worst_vin: ron_c.worst_vin,
        period_ns: PAPER_CLOCK_FACTOR * ron_c.worst_ns,
        paper_ron_c_ns: PAPER_RON_C_NS,
        paper_period_ns: PAPER_PERIOD_NS,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn fixture() -> Devices {
        Devices::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/devices_fixture.toml")).unwrap()
    }

    #[test]
    fn paper_cell_by_hand() {
        let paper = evaluate(&fixture(), "tt").unwrap();
        // Only the PMOS conducts at 2.4 V, |Vtp| = 0.844 V at vsb 0.9 V
        let ron_c_ns = 1000.0 / (40.0 * 1.8 / 0.6 * (2.4 - (0.70 + 0.16 * 0.9))) * 200.0 * 1e-3;
        assert!(
            (paper.ron_c_ns - ron_c_ns).abs() < 1e-9,
            "{} against {ron_c_ns}",
            paper.ron_c_ns
        );
        assert_eq!(paper.worst_vin, 2.4);
        assert!((paper.period_ns - 20.0 * ron_c_ns).abs() < 1e-9);
        assert_eq!((paper.paper_ron_c_ns, paper.paper_period_ns), (0.384, 7.7));
    }

    #[test]
    fn paper_switches_of_another_size_or_corner_are_refused() {
        let mut devices = fixture();
        devices.corner[0]
            .device
            .iter_mut()
            .find(|d| d.role == "paper_p")
            .unwrap()
            .l = 0.5;
        let error = evaluate(&devices, "tt").unwrap_err();
        assert!(
            error.contains("the figures of paper_p were taken at 1.8/0.5 um"),
            "{error}"
        );
        assert!(evaluate(&fixture(), "ss_hot").is_err());
    }

    #[test]
    fn json_keys_follow_the_contract() {
        let value = serde_json::to_value(evaluate(&fixture(), "tt").unwrap()).unwrap();
        let keys: Vec<&str> = value.as_object().unwrap().keys().map(|k| k.as_str()).collect();
        assert_eq!(
            keys,
            [
                "corner",
                "paper_period_ns",
                "paper_ron_c_ns",
                "period_ns",
                "ron_c_ns",
                "worst_vin"
            ]
        );
    }
}
