//! The ngspice decks of the characterisation, one per bench and device.

use std::fmt::Write;

use super::{Role, Tables};
use crate::corners::Corner;

/// Frequency of every AC analysis, Hz.
pub const FREQUENCY: f64 = 1e6;
/// Drain-source voltage of the linear-region sweeps, V.
pub const LINEAR_DRAIN: f64 = 0.01;
/// Drain-source voltage of the subthreshold sweep, V.
pub const SUBTHRESHOLD_DRAIN: f64 = 0.1;
/// Gate step of both sweeps, V.
pub const GATE_STEP: f64 = 0.01;
/// Drain voltage of the overlap measurement, the middle of the span, V.
pub const OVERLAP_DRAIN: f64 = 1.65;
/// Drawn side of the square MIM capacitor, um.
pub const MIM_SIDE: f64 = 10.0;

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Bench {
    Linear,
    Subthreshold,
    Overlap,
    Junction,
    Leakage,
}

impl Bench {
    pub fn name(self) -> &'static str {
        match self {
            Bench::Linear => "linear",
            Bench::Subthreshold => "subthreshold",
            Bench::Overlap => "overlap",
            Bench::Junction => "junction",
            Bench::Leakage => "leakage",
        }
    }

    /// The figures of data/devices.toml that the bench's deck gives.
    pub fn figures(self) -> &'static str {
        match self {
            Bench::Linear => "cox_ff_per_um2, vt and ucox_ua_per_v2",
            Bench::Subthreshold => "slope_factor",
            Bench::Overlap => "cov_ff_per_um",
            Bench::Junction => "cj_ff",
            Bench::Leakage => "leak_fa",
        }
    }
}

pub fn drain_at_vsb(vsb: f64) -> String {
    format!("drain_vsb{vsb}")
}

pub fn bulk_at_hold(hold: f64) -> String {
    format!("bulk_hold{hold}")
}

pub fn drain_at(hold: f64, far: f64) -> String {
    format!("drain_hold{hold}_far{far}")
}

/// The deck of `bench` for `role` at `corner`.
///
/// The linear and subthreshold sweeps hold the source at 0 V and flip every voltage
/// of a PMOS, so that both device kinds are swept the same way. The overlap, junction
/// and leakage benches bias the off device as it sits in the cell, with the PMOS
/// gate and n-well on vdd.
pub(super) fn device(bench: Bench, role: &Role, corner: &Corner, tables: &Tables) -> String {
    let sign = role.sign();
    let vdd = corner.vdd;
    let rail = if sign > 0.0 { 0.0 } else { vdd };
    let instance = format!("n.xm.n{}", role.model);

    let mut text = preamble(
        &format!(
            "{} ({}), {} bench at {}",
            role.name,
            role.model,
            bench.name(),
            corner.name
        ),
        "cornerMOShv.lib",
        &corner.mos_section(),
        corner.temp,
    );
    let _ = writeln!(text, "Xm d g s b {} w={}u l={}u ng=1 m=1", role.model, role.w, role.l);
    text.push_str("Vd d 0 dc 0 ac 1\nVg g 0 dc 0\nVs s 0 dc 0\nVb b 0 dc 0\n");
    text.push_str(".control\nset num_threads=1\n");

    let sweep = format!("dc vg 0 {} {}", sign * vdd, sign * GATE_STEP);
    match bench {
        Bench::Linear => {
            let _ = writeln!(text, "showmod {instance} : toxo epsroxo");
            alter(&mut text, "vd", sign * LINEAR_DRAIN);
            for (index, &vsb) in tables.vsb.iter().enumerate() {
                text.push_str("destroy all\n");
                alter(&mut text, "vb", -sign * vsb);
                let _ = writeln!(text, "{sweep}");
                if index == 0 {
                    record(&mut text, "gate", "v(g)");
                }
                record(&mut text, &drain_at_vsb(vsb), "-i(vd)");
            }
        }
        Bench::Subthreshold => {
            alter(&mut text, "vd", sign * SUBTHRESHOLD_DRAIN);
            let _ = writeln!(text, "{sweep}");
            record(&mut text, "gate", "v(g)");
            record(&mut text, "drain", "-i(vd)");
        }
        Bench::Overlap => {
            for source in ["vs", "vg", "vb"] {
                alter(&mut text, source, rail);
            }
            alter(&mut text, "vd", OVERLAP_DRAIN);
            let _ = writeln!(text, "ac lin 1 {FREQUENCY} {FREQUENCY}");
            record(&mut text, "gate", "imag(i(vg))");
        }
        Bench::Junction => {
            alter(&mut text, "vg", rail);
            alter(&mut text, "vb", rail);
            for &hold in &tables.hold {
                text.push_str("destroy all\n");
                alter(&mut text, "vd", hold);
                alter(&mut text, "vs", hold);
                let _ = writeln!(text, "ac lin 1 {FREQUENCY} {FREQUENCY}");
                record(&mut text, &bulk_at_hold(hold), "imag(i(vb))");
            }
        }
        Bench::Leakage => {
            // sign convention, device fully on
            alter(&mut text, "vs", rail);
            alter(&mut text, "vb", rail);
            alter(&mut text, "vg", vdd - rail);
            alter(&mut text, "vd", rail + sign);
            text.push_str("op\n");
            let _ = writeln!(text, "let model = @{instance}[ids]");
            text.push_str("let drain = -i(vd)\necho slate convention $&model $&drain\n");

            alter(&mut text, "vg", rail);
            for &hold in &tables.hold {
                for &far in &tables.far {
                    text.push_str("destroy all\n");
                    alter(&mut text, "vd", hold);
                    alter(&mut text, "vs", far);
                    text.push_str("op\n");
                    record(&mut text, &drain_at(hold, far), "-i(vd)");
                }
            }
        }
    }
    text.push_str(".endc\n.end\n");
    text
}

/// The deck of a square cap_cmim at `corner`, read from the current into its bottom plate.
pub(super) fn mim(corner: &Corner) -> String {
    let mut text = preamble(
        &format!("cap_cmim {MIM_SIDE} x {MIM_SIDE} um at {}", corner.name),
        "cornerCAP.lib",
        &corner.cap_section(),
        corner.temp,
    );
    let _ = writeln!(text, "Xc plus minus cap_cmim w={MIM_SIDE}u l={MIM_SIDE}u m=1");
    text.push_str("Vplus plus 0 dc 0 ac 1\nVminus minus 0 dc 0\n");
    text.push_str(".control\nset num_threads=1\n");
    let _ = writeln!(text, "ac lin 1 {FREQUENCY} {FREQUENCY}");
    record(&mut text, "minus", "imag(i(vminus))");
    text.push_str(".endc\n.end\n");
    text
}

fn preamble(title: &str, library: &str, section: &str, temp: f64) -> String {
    // Every deck of the project runs with gmin at 1e-15 S, so that the solver's shunts
    // stay below the off-state currents.
    format!("* slate devices: {title}\n.lib {library} {section}\n.temp {temp}\n.option gmin=1e-15\n")
}

fn alter(text: &mut String, source: &str, volts: f64) {
    // adding zero turns -0 into 0
    let _ = writeln!(text, "alter {source} dc = {}", volts + 0.0);
}

/// Prints `expression` as one line `slate KEY values...`.
fn record(text: &mut String, key: &str, expression: &str) {
    let _ = writeln!(text, "let value = {expression}\necho slate {key} $&value");
}
