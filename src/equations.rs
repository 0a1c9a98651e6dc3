//! First-order equations of the sample-and-hold cells, evaluated on the device figures
//! that `slate devices` measured at one corner and on the sizes of a sizing. Every
//! figure comes from data/devices.toml; a figure the tables do not reach is an error,
//! never an extrapolation.

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use clap::Args;
use serde::Serialize;

use crate::devices::{DeviceFigures, Devices};
use crate::kit::Kit;
use crate::physics::{thermal_voltage, BOLTZMANN, ZERO_CELSIUS};
use crate::settings::{self, Settings};
use crate::sizing::Sizing;
use crate::split::{SplitFile, REFERENCE_SCALES};

/// Where the figures come from and how they are printed, shared with `slate paper`.
#[derive(Args, Debug)]
pub struct Source {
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

#[derive(Args, Debug)]
pub struct Options {
    /// Sizing to evaluate
    #[arg(long, default_value = crate::sizing::DEFAULT_PATH)]
    pub sizing: PathBuf,
    #[command(flatten)]
    pub source: Source,
    /// Follower bias current in nA, in place of the sizing's reference times its mirror ratio
    #[arg(long)]
    pub follower_current_na: Option<f64>,
    /// Follower load in fF, in place of C2 plus the stage-2 load
    #[arg(long)]
    pub load_ff: Option<f64>,
    /// Split fractions of the follower-driven stage-2 step
    #[arg(long, default_value = crate::split::DEFAULT_PATH)]
    pub split: PathBuf,
    /// Leave out the stage-2 steps that need the split fractions, as their generator does
    #[arg(long)]
    pub no_split: bool,
    /// Sizer settings, for the channel noise factor of the follower and its load
    #[arg(long, default_value = settings::DEFAULT_PATH)]
    pub settings: PathBuf,
}

/// Inputs at which the transmission gate's Ron·C is taken, the span of the acquisition row.
pub const RON_INPUTS: [f64; 5] = [0.9, 1.25, 1.65, 2.05, 2.4];
/// Stage-1 inputs at the ends and the middle of 1.65 V +-400 mV, and the reference.
pub const SIGNAL_INPUTS: [f64; 3] = [1.25, 1.65, 2.05];
pub const REFERENCE_V: f64 = 1.65;
/// Held and input voltages of stage 1, at which its droop is taken.
pub const STAGE1_HOLD: [f64; 3] = [1.25, 1.65, 2.05];
pub const STAGE1_FAR: [f64; 5] = [0.9, 1.25, 1.65, 2.05, 2.4];
/// Levels of stage 2, the stage-1 follower outputs about 0.75 V above the hold nodes, at
/// which its hold step and its droop on both sides of its switch are taken.
pub const STAGE2_LEVELS: [f64; 3] = [2.0, 2.4, 2.8];
/// Hold-node voltage at which the switch junctions are added to C1, mid-span.
pub const JUNCTION_BIAS_V: f64 = 1.65;

const ACQUISITION_STEP_V: f64 = 1.5;
const ACQUISITION_ERROR_MV: f64 = 1.0;
/// The paper's clock rule, T >= 20 Ron·C ("An Analog Decoder for (8,4) Hamming Code
/// with Serial Input Interface", Section 4).
pub const PAPER_CLOCK_FACTOR: f64 = 20.0;
const HOLD_US: f64 = 16.0;
/// The largest rise of a stage-2 node, the acquisition row's step, which reaches stage 2 on sel[7]
pub const FOLLOWER_STEP_V: f64 = ACQUISITION_STEP_V;
pub const FOLLOWER_ERROR_MV: f64 = 0.2;
pub const TRANSFER_NS: f64 = 400.0;
const STARTUP_ERROR_MV: f64 = 1.0;
/// A start-up that has not settled after this many frames is an error, not a count.
const STARTUP_FRAME_LIMIT: u32 = 1000;

/// Voltages closer than this to a table's end are taken as on it, so that 3.3 - 0.9
/// in floating point does not fall outside a table that ends at 2.4 V.
const TABLE_SLACK_V: f64 = 1e-9;

#[derive(Clone, Debug, Serialize)]
pub struct Figures {
    pub corner: String,
    pub temp_c: f64,
    pub vdd: f64,
    pub hold_ff: Stages,
    pub ron_c: RonC,
    pub acquisition: Acquisition,
    pub pedestal: Pedestal,
    pub droop: Droop,
    pub droop_stage2: Droop,
    pub ktc_uv: Stages,
    pub noise_stage2: Stage2Noise,
    pub follower: Follower,
    pub stage2_terms: Vec<DrivenTerms>,
    pub stage2_driven: Option<Stage2Driven>,
    pub startup: Startup,
}

#[derive(Clone, Debug, Serialize)]
pub struct Stages {
    pub stage1: f64,
    pub stage2: f64,
}

/// Sampled noise of the stage-2 hold node in track mode, with the stage-1 follower at
/// mid-span driving the switch. Every side shares the follower's output level, the
/// switch's Ron and the noise factor, and has its own gm.
#[derive(Clone, Debug, Serialize)]
pub struct Stage2Noise {
    pub gamma: f64,
    pub follower_v: f64,
    pub switch_kohm: f64,
    pub load_gm_us: f64,
    pub follower_factor: f64,
    pub sides: Vec<SideNoise>,
}

/// One side of stage 2: the signal side at n = 1, a reference side at each other n.
#[derive(Clone, Debug, Serialize)]
pub struct SideNoise {
    pub n: u32,
    pub current_na: f64,
    pub follower_gm_us: f64,
    pub gm_ron: f64,
    pub noise_uv: f64,
}

#[derive(Clone, Debug, Serialize)]
pub struct RonC {
    pub points: Vec<RonPoint>,
    pub worst_ns: f64,
    pub worst_vin: f64,
}

#[derive(Clone, Debug, Serialize)]
pub struct RonPoint {
    pub vin: f64,
    pub ron_kohm: f64,
    pub ron_c_ns: f64,
}

#[derive(Clone, Debug, Serialize)]
pub struct Acquisition {
    pub step_v: f64,
    pub error_mv: f64,
    pub time_ns: f64,
    pub paper_period_ns: f64,
}

#[derive(Clone, Debug, Serialize)]
pub struct Pedestal {
    pub stage1: Vec<Step>,
    pub stage2: Vec<Step>,
}

/// Hold step at one input, mV, positive when the hold node rises.
#[derive(Clone, Debug, Serialize)]
pub struct Step {
    pub vin: f64,
    pub charge_mv: f64,
    pub overlap_mv: f64,
    pub total_mv: f64,
}

#[derive(Clone, Debug, Serialize)]
pub struct Droop {
    pub hold_us: f64,
    pub points: Vec<DroopPoint>,
    pub worst_mv: f64,
}

/// Droop of one hold voltage with the far side of the switches at another, positive
/// when the hold node falls.
#[derive(Clone, Debug, Serialize)]
pub struct DroopPoint {
    pub hold_v: f64,
    pub far_v: f64,
    pub leak_fa: f64,
    pub droop_mv: f64,
}

#[derive(Clone, Debug, Serialize)]
pub struct Follower {
    pub current_na: f64,
    pub load_ff: f64,
    pub vsg_v: f64,
    pub gm_us: f64,
    pub slew_v_per_us: f64,
    pub tau_ns: f64,
    pub step_v: f64,
    pub error_mv: f64,
    pub settle_ns: f64,
}

/// Parts of the stage-2 hold step when the stage-1 follower at stage-1 input `vin` drives
/// the switch, each over C2 and the load, mV. The channel charges are whole, before any
/// split.
#[derive(Clone, Debug, Serialize)]
pub struct DrivenTerms {
    pub vin: f64,
    pub follower_v: f64,
    pub switch_charge_mv: f64,
    pub switch_overlap_mv: f64,
    pub dummy_charge_mv: f64,
}

/// Stage-2 hold steps with the measured split fractions. The signal followers are the
/// n = 1 case; each reference scale n has its own fractions.
#[derive(Clone, Debug, Serialize)]
pub struct Stage2Driven {
    pub fractions: String,
    pub signal: Vec<DrivenStep>,
    pub reference: Vec<ReferenceStep>,
}

/// Single-ended stage-2 step, mV: the switch's injection, positive, and the dummy's
/// absorption, negative.
#[derive(Clone, Debug, Serialize)]
pub struct DrivenStep {
    pub vin: f64,
    pub injection_mv: f64,
    pub absorption_mv: f64,
    pub net_mv: f64,
}

#[derive(Clone, Debug, Serialize)]
pub struct ReferenceStep {
    pub n: u32,
    pub switch_fraction: f64,
    pub dummy_fraction: f64,
    pub step: DrivenStep,
    pub without_dummy: Differential,
    pub with_dummy: Differential,
}

/// Differential stage-2 step, signal minus reference, at -400 mV and +400 mV.
#[derive(Clone, Debug, Serialize)]
pub struct Differential {
    pub minus_mv: f64,
    pub plus_mv: f64,
}

/// Frames from discharged hold nodes until every stage-2 output is within `error_mv` of
/// its settled value, for each reference scale n.
#[derive(Clone, Debug, Serialize)]
pub struct Startup {
    pub error_mv: f64,
    pub transfer_ns: f64,
    pub target_v: f64,
    pub hold_ff: f64,
    pub scales: Vec<StartupScale>,
}

#[derive(Clone, Debug, Serialize)]
pub struct StartupScale {
    pub n: u32,
    pub current_na: f64,
    pub slew_v_per_us: f64,
    pub rise_per_transfer_v: f64,
    pub tau_ns: f64,
    pub frames: u32,
}

/// Follower bias and load in place of the sizing's, as the ngspice comparison sets them.
#[derive(Clone, Copy, Debug, Default)]
pub struct Overrides {
    pub follower_current_na: Option<f64>,
    pub load_ff: Option<f64>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Channel {
    N,
    P,
}

pub fn run(kit: &str, options: &Options) -> Result<(), String> {
    let kit = Kit::from_env(kit).map_err(|e| e.to_string())?;
    let sizing = Sizing::read(&options.sizing, &kit).map_err(|e| e.to_string())?;
    let gamma = Settings::read(&options.settings)?.noise.gamma;
    let devices = read_devices(&options.source.devices, &kit.name)?;
    let split = if options.no_split {
        None
    } else {
        Some(Fractions {
            file: SplitFile::read(&options.split)?,
            path: options.split.display().to_string(),
        })
    };
    let overrides = Overrides {
        follower_current_na: options.follower_current_na,
        load_ff: options.load_ff,
    };
    let figures = evaluate(
        &devices,
        &options.source.corner,
        &sizing,
        kit.mim_ff_per_um2,
        overrides,
        split.as_ref(),
        gamma,
    )?;
    if options.source.json {
        let text = serde_json::to_string(&figures).map_err(|e| format!("cannot write JSON: {e}"))?;
        println!("{text}");
    } else {
        print!("{}", table(&figures, &options.sizing));
    }
    Ok(())
}

/// Split fractions and the file they came from.
pub struct Fractions {
    pub file: SplitFile,
    pub path: String,
}

/// The device figures at `path`, refused when they were taken on another kit.
pub fn read_devices(path: &Path, kit: &str) -> Result<Devices, String> {
    let devices = Devices::read(path)?;
    if devices.kit != kit {
        return Err(format!(
            "{}: the device figures are of kit '{}', not '{kit}'",
            path.display(),
            devices.kit
        ));
    }
    Ok(devices)
}

/// The equations at `corner`. The sizing's capacitances are typical values, so the
/// MIM part of each is scaled by the corner's MIM capacitance per area over
/// `nominal_mim_ff_per_um2`, the kit's typical figure that the layout is drawn to.
/// `gamma` is the channel noise factor of the follower and its load.
pub fn evaluate(
    devices: &Devices,
    corner: &str,
    sizing: &Sizing,
    nominal_mim_ff_per_um2: f64,
    overrides: Overrides,
    split: Option<&Fractions>,
    gamma: f64,
) -> Result<Figures, String> {
    let figures = devices.corner(corner)?;
    if !(nominal_mim_ff_per_um2.is_finite() && nominal_mim_ff_per_um2 > 0.0) {
        return Err(format!("nominal MIM capacitance {nominal_mim_ff_per_um2} fF/um2"));
    }
    let mim_scale = figures.mim_ff_per_um2 / nominal_mim_ff_per_um2;
    let vdd = figures.vdd;
    let vsb = &devices.vsb;

    let switch_n = figures.device("switch_n", sizing.switch.nmos_w, sizing.switch.nmos_l)?;
    let switch_p = figures.device("switch_p", sizing.switch.pmos_w, sizing.switch.pmos_l)?;
    let follower_device = figures.device("follower", sizing.follower.w, sizing.follower.l)?;
    let stage2_switch = figures.device("stage2_switch", sizing.stage2.switch_w, sizing.stage2.switch_l)?;
    let stage2_dummy = figures.device("stage2_dummy", sizing.stage2.dummy_w, sizing.stage2.dummy_l)?;
    let load = figures.device("load", sizing.load.w, sizing.load.l)?;

    // Hold capacitances
    let junctions =
        junction_ff(switch_n, &devices.hold, JUNCTION_BIAS_V)? + junction_ff(switch_p, &devices.hold, JUNCTION_BIAS_V)?;
    let hold_ff = Stages {
        stage1: sizing.hold.c1_ff * mim_scale + junctions,
        stage2: sizing.stage2.c2_ff * mim_scale + sizing.stage2.load_ff,
    };

    // Tracking
    let ron_c = ron_c(switch_n, switch_p, vsb, vdd, hold_ff.stage1)?;
    let acquisition = Acquisition {
        step_v: ACQUISITION_STEP_V,
        error_mv: ACQUISITION_ERROR_MV,
        time_ns: ron_c.worst_ns * (ACQUISITION_STEP_V / (ACQUISITION_ERROR_MV * 1e-3)).ln(),
        paper_period_ns: PAPER_CLOCK_FACTOR * ron_c.worst_ns,
    };

    // Hold steps
    let mut stage1 = Vec::new();
    for vin in SIGNAL_INPUTS {
        let (charge_n, overlap_n) = hold_step(switch_n, Channel::N, vsb, vdd, vin, hold_ff.stage1)?;
        let (charge_p, overlap_p) = hold_step(switch_p, Channel::P, vsb, vdd, vin, hold_ff.stage1)?;
        stage1.push(step_mv(vin, charge_n + charge_p, overlap_n + overlap_p));
    }
    let mut stage2 = Vec::new();
    for vin in STAGE2_LEVELS {
        let (charge, overlap) = hold_step(stage2_switch, Channel::P, vsb, vdd, vin, hold_ff.stage2)?;
        stage2.push(step_mv(vin, charge, overlap));
    }

    let table = (devices.hold.as_slice(), devices.far.as_slice());
    let droop_stage2 = droop(
        &[stage2_switch],
        &[stage2_dummy],
        table,
        &STAGE2_LEVELS,
        &STAGE2_LEVELS,
        hold_ff.stage2,
    )?;
    let droop = droop(
        &[switch_n, switch_p],
        &[],
        table,
        &STAGE1_HOLD,
        &STAGE1_FAR,
        hold_ff.stage1,
    )?;

    let ktc_uv = Stages {
        stage1: ktc_uv(hold_ff.stage1, figures.temp),
        stage2: ktc_uv(hold_ff.stage2, figures.temp),
    };

    let current_na = positive("--follower-current-na", overrides.follower_current_na)?
        .unwrap_or_else(|| sizing.follower_current_na());
    let load_ff = positive("--load-ff", overrides.load_ff)?.unwrap_or(hold_ff.stage2);
    let follower = follower_figures(follower_device, vsb, figures.temp, current_na, load_ff)?;
    let load_gm_us = follower_figures(load, vsb, figures.temp, current_na, load_ff)?.gm_us;
    let noise_stage2 = stage2_noise(
        (follower_device, &follower),
        (load, load_gm_us),
        stage2_switch,
        vsb,
        vdd,
        gamma,
        ktc_uv.stage2,
    )?;

    // Stage 2 as the follower drives it
    let mut stage2_terms = Vec::new();
    for vin in SIGNAL_INPUTS {
        stage2_terms.push(driven_terms(
            stage2_switch,
            stage2_dummy,
            vsb,
            vdd,
            vin,
            vin + follower.vsg_v,
            hold_ff.stage2,
        )?);
    }
    let stage2_driven = match split {
        Some(fractions) => Some(stage2_driven(&stage2_terms, fractions)?),
        None => None,
    };
    let startup = startup(&follower, REFERENCE_V + follower.vsg_v, hold_ff.stage2)?;

    Ok(Figures {
        corner: figures.name.clone(),
        temp_c: figures.temp,
        vdd,
        hold_ff,
        ron_c,
        acquisition,
        pedestal: Pedestal { stage1, stage2 },
        droop,
        droop_stage2,
        ktc_uv,
        noise_stage2,
        follower,
        stage2_terms,
        stage2_driven,
        startup,
    })
}

fn positive(option: &str, value: Option<f64>) -> Result<Option<f64>, String> {
    match value {
        Some(v) if !(v.is_finite() && v > 0.0) => Err(format!("{option} {v} must be a positive number")),
        _ => Ok(value),
    }
}

/// Linear interpolation of `ys` over the ascending `xs` at `x`.
pub fn interpolate(xs: &[f64], ys: &[f64], x: f64, what: &str) -> Result<f64, String> {
    if xs.is_empty() || xs.len() != ys.len() {
        return Err(format!("the {what} table is empty or its columns differ in length"));
    }
    if xs.iter().any(|v| !v.is_finite()) || xs.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(format!("the voltages of the {what} table are not finite and ascending"));
    }
    let (first, last) = (xs[0], xs[xs.len() - 1]);
    if !x.is_finite() || x < first - TABLE_SLACK_V || x > last + TABLE_SLACK_V {
        return Err(format!(
            "{x:.4} V is outside the {what} table, which spans {first} to {last} V"
        ));
    }
    let x = x.clamp(first, last);
    if xs.len() == 1 {
        return Ok(ys[0]);
    }
    let upper = xs.iter().position(|&v| v >= x).unwrap_or(xs.len() - 1).max(1);
    let (x0, x1, y0, y1) = (xs[upper - 1], xs[upper], ys[upper - 1], ys[upper]);
    Ok(y0 + (y1 - y0) * (x - x0) / (x1 - x0))
}

/// Threshold magnitude of `device` at the source-bulk voltage magnitude `vsb`, V.
pub fn threshold(device: &DeviceFigures, vsb_table: &[f64], vsb: f64) -> Result<f64, String> {
    interpolate(vsb_table, &device.vt, vsb, &format!("{} threshold", device.role))
}

pub fn junction_ff(device: &DeviceFigures, hold_table: &[f64], v: f64) -> Result<f64, String> {
    interpolate(hold_table, &device.cj_ff, v, &format!("{} junction", device.role))
}

/// Index of the greatest `key`, the first of equals.
pub fn greatest<T>(items: &[T], key: impl Fn(&T) -> f64) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, item) in items.iter().enumerate() {
        if best.is_none_or(|b| key(item) > key(&items[b])) {
            best = Some(index);
        }
    }
    best
}

/// Ron·C of a transmission gate with its gates at vdd and 0, at each of RON_INPUTS,
/// onto `c_ff`. The NMOS source sits at vin over a grounded body and the PMOS source at
/// vin under an n-well on vdd.
pub fn ron_c(
    switch_n: &DeviceFigures,
    switch_p: &DeviceFigures,
    vsb: &[f64],
    vdd: f64,
    c_ff: f64,
) -> Result<RonC, String> {
    let mut points = Vec::new();
    for vin in RON_INPUTS {
        let ron_kohm = 1e3 / conductance_us(switch_n, switch_p, vsb, vdd, vin)?;
        points.push(RonPoint {
            vin,
            ron_kohm,
            ron_c_ns: ron_kohm * c_ff * 1e-3,
        });
    }
    let worst = greatest(&points, |p| p.ron_c_ns).ok_or("no input for Ron·C")?;
    Ok(RonC {
        worst_ns: points[worst].ron_c_ns,
        worst_vin: points[worst].vin,
        points,
    })
}

/// Conductance of the transmission gate with both its sides at `vin`, uS.
pub fn conductance_us(
    switch_n: &DeviceFigures,
    switch_p: &DeviceFigures,
    vsb: &[f64],
    vdd: f64,
    vin: f64,
) -> Result<f64, String> {
    let vtn = threshold(switch_n, vsb, vin)?;
    let vtp = threshold(switch_p, vsb, vdd - vin)?;
    let g_us = triode_us(switch_n, vdd - vin - vtn) + triode_us(switch_p, vin - vtp);
    if g_us <= 0.0 {
        return Err(format!(
            "neither {} nor {} conducts at vin = {vin} V (Vtn {vtn:.3} V, |Vtp| {vtp:.3} V, vdd {vdd} V)",
            switch_n.role, switch_p.role
        ));
    }
    Ok(g_us)
}

/// Conductance of a lone PMOS switch with its gate at 0, its n-well on vdd and both its
/// sides at `v`, as the stage-2 switch is while it tracks, uS.
pub fn pmos_switch_us(device: &DeviceFigures, vsb: &[f64], vdd: f64, v: f64) -> Result<f64, String> {
    let vt = threshold(device, vsb, vdd - v)?;
    let g_us = triode_us(device, v - vt);
    if g_us <= 0.0 {
        return Err(format!(
            "{} does not conduct at {v:.3} V (|Vtp| {vt:.3} V)",
            device.role
        ));
    }
    Ok(g_us)
}

/// Channel conductance at zero drain-source voltage, uS.
fn triode_us(device: &DeviceFigures, overdrive_v: f64) -> f64 {
    device.ucox_ua_per_v2 * device.w / device.l * overdrive_v.max(0.0)
}

/// What is left after `window_ns` of a step from `from` to `to` on `c_ff` through the
/// transmission gate, V. Ron is taken at the node's own voltage all along the step and
/// made `ron_scale` times worse.
#[allow(clippy::too_many_arguments)]
pub fn acquisition_error_v(
    switch_n: &DeviceFigures,
    switch_p: &DeviceFigures,
    vsb: &[f64],
    vdd: f64,
    c_ff: f64,
    (from, to): (f64, f64),
    window_ns: f64,
    ron_scale: f64,
) -> Result<f64, String> {
    const STEPS: u32 = 4000;
    let dt_ns = window_ns / f64::from(STEPS);
    let mut v = from;
    for _ in 0..STEPS {
        let tau_ns = c_ff * ron_scale / conductance_us(switch_n, switch_p, vsb, vdd, v)?;
        v = to + (v - to) * (-dt_ns / tau_ns).exp();
    }
    Ok((to - v).abs())
}

/// Hold step of one switch opening at input `vin` onto `c_ff`, as (channel charge,
/// overlap feedthrough) in V. Half the channel charge goes to the hold node; after
/// turn-off the gate's remaining swing couples through the overlap. The threshold is
/// taken at the body bias the switch sees (design review, finding R5).
pub fn hold_step(
    device: &DeviceFigures,
    channel: Channel,
    vsb: &[f64],
    vdd: f64,
    vin: f64,
    c_ff: f64,
) -> Result<(f64, f64), String> {
    let gate_ff = device.cox_ff_per_um2 * device.w * device.l;
    let overlap_ff = device.cov_ff_per_um * device.w;
    match channel {
        Channel::N => {
            let vt = threshold(device, vsb, vin)?;
            let charge = -gate_ff * (vdd - vin - vt).max(0.0) / (2.0 * c_ff);
            let overlap = -overlap_ff * vdd.min(vin + vt) / c_ff;
            Ok((charge, overlap))
        }
        Channel::P => {
            let vt = threshold(device, vsb, vdd - vin)?;
            let charge = gate_ff * (vin - vt).max(0.0) / (2.0 * c_ff);
            let overlap = overlap_ff * vdd.min(vdd - vin + vt) / c_ff;
            Ok((charge, overlap))
        }
    }
}

fn step_mv(vin: f64, charge_v: f64, overlap_v: f64) -> Step {
    Step {
        vin,
        charge_mv: charge_v * 1e3,
        overlap_mv: overlap_v * 1e3,
        total_mv: (charge_v + overlap_v) * 1e3,
    }
}

/// Droop over HOLD_US of a hold node on `c_ff`, for every pair of `holds` and `fars`
/// that differ. The devices `across` sit between the hold node and the far side, and the
/// devices `on_hold` have both terminals on the hold node, as the stage-2 dummy has.
/// `table` gives the hold and far voltages of the leakage tables.
pub fn droop(
    across: &[&DeviceFigures],
    on_hold: &[&DeviceFigures],
    table: (&[f64], &[f64]),
    holds: &[f64],
    fars: &[f64],
    c_ff: f64,
) -> Result<Droop, String> {
    let index = |values: &[f64], v: f64, what: &str| {
        values
            .iter()
            .position(|x| (x - v).abs() < TABLE_SLACK_V)
            .ok_or_else(|| format!("the leakage tables have no {what} voltage of {v} V; run `slate devices` again"))
    };
    let cell = |device: &DeviceFigures, row: usize, column: usize| {
        device
            .leak_fa
            .get(row)
            .and_then(|r| r.get(column))
            .copied()
            .ok_or_else(|| {
                format!(
                    "the {} leakage table is short of row {row}, column {column}",
                    device.role
                )
            })
    };

    let mut points = Vec::new();
    for &hold_v in holds {
        for &far_v in fars {
            if (hold_v - far_v).abs() < TABLE_SLACK_V {
                continue;
            }
            let row = index(table.0, hold_v, "hold")?;
            let column = index(table.1, far_v, "far")?;
            let beside = index(table.1, hold_v, "far")?;
            let mut leak_fa = 0.0;
            for device in across {
                leak_fa += cell(device, row, column)?;
            }
            for device in on_hold {
                leak_fa += cell(device, row, beside)?;
            }
            // fA over us onto fF is 1e-6 V
            let droop_mv = leak_fa * HOLD_US / c_ff * 1e-3;
            points.push(DroopPoint {
                hold_v,
                far_v,
                leak_fa,
                droop_mv,
            });
        }
    }
    let worst = greatest(&points, |p| p.droop_mv.abs())
        .ok_or("the leakage tables have no pair of unequal hold and far voltages")?;
    Ok(Droop {
        hold_us: HOLD_US,
        worst_mv: points[worst].droop_mv,
        points,
    })
}

/// Sampled noise sqrt(kT/C) of `c_ff` at `temp_c`, uV.
pub fn ktc_uv(c_ff: f64, temp_c: f64) -> f64 {
    (BOLTZMANN * (temp_c + ZERO_CELSIUS) / (c_ff * 1e-15)).sqrt() * 1e6
}

/// Channel noise of the follower and its load in saturation over that of a resistor of
/// 1/gm_f. Each device's drain current noise is 4kT gamma n gm, where the slope factor n
/// makes n gm the channel conductance at zero drain voltage that gamma refers to.
pub fn follower_noise_factor(
    gamma: f64,
    follower: &DeviceFigures,
    load: &DeviceFigures,
    follower_gm_us: f64,
    load_gm_us: f64,
) -> f64 {
    gamma * (follower.slope_factor + load.slope_factor * load_gm_us / follower_gm_us)
}

/// Sampled noise of a stage-2 hold node in track mode, uV, from its kT/C. The follower
/// output is a source of resistance 1/gm in series with the switch's Ron. The switch's
/// noise reaches the node as gm Ron / (1 + gm Ron) of kT/C, since the rest drops across
/// 1/gm, and the follower's and load's as `factor` / (1 + gm Ron). The capacitance of the
/// follower output is left out. It takes more of the follower's noise than it adds of the
/// switch's whenever `factor` is above 1, so leaving it out errs high.
pub fn stage2_noise_uv(ktc_uv: f64, factor: f64, gm_ron: f64) -> f64 {
    ktc_uv * ((gm_ron + factor) / (1.0 + gm_ron)).sqrt()
}

/// The stage-2 noise of the signal side and of a reference side at each n of
/// REFERENCE_SCALES, with the follower at mid-span. A reference side draws its follower
/// and load at 1/n of the widths and carries 1/n of the current, so its Vsg and noise
/// factor are the signal side's and its gm is 1/n of it.
fn stage2_noise(
    (follower_device, follower): (&DeviceFigures, &Follower),
    (load, load_gm_us): (&DeviceFigures, f64),
    switch: &DeviceFigures,
    vsb: &[f64],
    vdd: f64,
    gamma: f64,
    ktc_uv: f64,
) -> Result<Stage2Noise, String> {
    let follower_v = REFERENCE_V + follower.vsg_v;
    let switch_kohm = 1e3 / pmos_switch_us(switch, vsb, vdd, follower_v)?;
    let follower_factor = follower_noise_factor(gamma, follower_device, load, follower.gm_us, load_gm_us);
    let sides = REFERENCE_SCALES
        .iter()
        .map(|&n| {
            let scale = f64::from(n);
            let gm_ron = follower.gm_us / scale * switch_kohm * 1e-3;
            SideNoise {
                n,
                current_na: follower.current_na / scale,
                follower_gm_us: follower.gm_us / scale,
                gm_ron,
                noise_uv: stage2_noise_uv(ktc_uv, follower_factor, gm_ron),
            }
        })
        .collect();
    Ok(Stage2Noise {
        gamma,
        follower_v,
        switch_kohm,
        load_gm_us,
        follower_factor,
        sides,
    })
}

/// Source-gate voltage and transconductance of the follower at `current_na`, from the
/// EKV interpolation I = 2 n uCox (W/L) Ut^2 ln^2(1 + exp((Vsg - |Vt|) / (2 n Ut))).
/// The follower's n-well is on its source, so its threshold is taken at vsb = 0.
pub fn follower_figures(
    device: &DeviceFigures,
    vsb: &[f64],
    temp_c: f64,
    current_na: f64,
    load_ff: f64,
) -> Result<Follower, String> {
    let vt = threshold(device, vsb, 0.0)?;
    let n = device.slope_factor;
    let ut = thermal_voltage(temp_c);
    let beta_ua = device.ucox_ua_per_v2 * device.w / device.l;
    let specific_ua = 2.0 * n * beta_ua * ut * ut;

    // s = ln(1 + e^x), x = ln(e^s - 1) written so that it holds for small s
    let s = (current_na * 1e-3 / specific_ua).sqrt();
    let x = s + (-(-s).exp_m1()).ln();
    let vsg_v = vt + 2.0 * n * ut * x;
    // dI/dVsg, with e^x / (1 + e^x) = 1 - e^-s
    let gm_us = 2.0 * beta_ua * ut * s * -(-s).exp_m1();

    let slew_v_per_us = current_na / load_ff;
    let tau_ns = load_ff / gm_us;
    let linear_v = current_na * 1e-3 / gm_us;
    let settle_ns = settle_ns(
        FOLLOWER_STEP_V,
        FOLLOWER_ERROR_MV * 1e-3,
        slew_v_per_us,
        linear_v,
        tau_ns,
    );
    Ok(Follower {
        current_na,
        load_ff,
        vsg_v,
        gm_us,
        slew_v_per_us,
        tau_ns,
        step_v: FOLLOWER_STEP_V,
        error_mv: FOLLOWER_ERROR_MV,
        settle_ns,
    })
}

/// Time for a rising step to settle to within `error_v`. On a rising edge the follower
/// turns off and the load current charges C at the slew rate, until the remaining error
/// falls to I/gm (`linear_v`), where the follower conducts again; from there the error
/// decays with tau = C/gm. A step no larger than I/gm settles exponentially throughout.
pub fn settle_ns(step_v: f64, error_v: f64, slew_v_per_us: f64, linear_v: f64, tau_ns: f64) -> f64 {
    if step_v <= error_v {
        return 0.0;
    }
    if step_v <= linear_v {
        return tau_ns * (step_v / error_v).ln();
    }
    if linear_v <= error_v {
        return (step_v - error_v) / slew_v_per_us * 1e3;
    }
    let slewing_ns = (step_v - linear_v) / slew_v_per_us * 1e3;
    slewing_ns + tau_ns * (linear_v / error_v).ln()
}

/// The parts of the stage-2 step at follower output `follower_v` onto `c_ff`. The switch
/// is a PMOS whose channel charge is split between the follower and C2, and whose gate
/// couples through its overlap onto C2 once it is off. The dummy's drain and source are
/// both on the hold node, so its whole gate charge is taken into account, channel and
/// both overlaps over the full swing.
pub fn driven_terms(
    switch: &DeviceFigures,
    dummy: &DeviceFigures,
    vsb: &[f64],
    vdd: f64,
    vin: f64,
    follower_v: f64,
    c_ff: f64,
) -> Result<DrivenTerms, String> {
    let (half_charge, overlap) = hold_step(switch, Channel::P, vsb, vdd, follower_v, c_ff)?;
    let (dummy_half, _) = hold_step(dummy, Channel::P, vsb, vdd, follower_v, c_ff)?;
    let dummy_overlap = 2.0 * dummy.cov_ff_per_um * dummy.w * vdd / c_ff;
    Ok(DrivenTerms {
        vin,
        follower_v,
        switch_charge_mv: 2.0 * half_charge * 1e3,
        switch_overlap_mv: overlap * 1e3,
        dummy_charge_mv: (2.0 * dummy_half + dummy_overlap) * 1e3,
    })
}

fn driven_step(terms: &DrivenTerms, switch_fraction: f64, dummy_fraction: f64) -> DrivenStep {
    let injection_mv = switch_fraction * terms.switch_charge_mv + terms.switch_overlap_mv;
    let absorption_mv = -dummy_fraction * terms.dummy_charge_mv;
    DrivenStep {
        vin: terms.vin,
        injection_mv,
        absorption_mv,
        net_mv: injection_mv + absorption_mv,
    }
}

/// Stage-2 steps of the signal followers at every input and of the reference follower at
/// each scale, with the differential steps at the ends of the span with and without the
/// dummy.
pub fn stage2_driven(terms: &[DrivenTerms], fractions: &Fractions) -> Result<Stage2Driven, String> {
    let at = |vin: f64| {
        terms
            .iter()
            .find(|t| (t.vin - vin).abs() < TABLE_SLACK_V)
            .ok_or_else(|| format!("no stage-2 terms at vin = {vin} V"))
    };
    let signal_split = fractions.file.at(1)?;
    let signal: Vec<DrivenStep> = terms
        .iter()
        .map(|t| driven_step(t, signal_split.switch_fraction, signal_split.dummy_fraction))
        .collect();
    let (first, last) = (SIGNAL_INPUTS[0], SIGNAL_INPUTS[SIGNAL_INPUTS.len() - 1]);
    let low = driven_step(at(first)?, signal_split.switch_fraction, signal_split.dummy_fraction);
    let high = driven_step(at(last)?, signal_split.switch_fraction, signal_split.dummy_fraction);

    let mut reference = Vec::new();
    for n in REFERENCE_SCALES {
        let split = fractions.file.at(n)?;
        let step = driven_step(at(REFERENCE_V)?, split.switch_fraction, split.dummy_fraction);
        reference.push(ReferenceStep {
            n,
            switch_fraction: split.switch_fraction,
            dummy_fraction: split.dummy_fraction,
            without_dummy: Differential {
                minus_mv: low.injection_mv - step.injection_mv,
                plus_mv: high.injection_mv - step.injection_mv,
            },
            with_dummy: Differential {
                minus_mv: low.net_mv - step.net_mv,
                plus_mv: high.net_mv - step.net_mv,
            },
            step,
        });
    }
    Ok(Stage2Driven {
        fractions: fractions.path.clone(),
        signal,
        reference,
    })
}

/// Start-up from discharged hold nodes at each reference scale n. A reference follower
/// drawn at 1/n of the signal widths carries 1/n of the current at the same Vsg, so it
/// slews n times slower and its gm, and with it the tail, is n times smaller. The signal
/// followers are the n = 1 case, so the frames at n are those of every output.
pub fn startup(follower: &Follower, target_v: f64, hold_ff: f64) -> Result<Startup, String> {
    let linear_v = follower.current_na * 1e-3 / follower.gm_us;
    let mut scales = Vec::new();
    for n in REFERENCE_SCALES {
        let scale = f64::from(n);
        let current_na = follower.current_na / scale;
        let slew_v_per_us = current_na / hold_ff;
        let tau_ns = hold_ff / (follower.gm_us / scale);
        let frames = startup_frames(
            target_v,
            STARTUP_ERROR_MV * 1e-3,
            slew_v_per_us,
            linear_v,
            tau_ns,
            TRANSFER_NS,
        )
        .map_err(|e| format!("start-up at n = {n}: {e}"))?;
        scales.push(StartupScale {
            n,
            current_na,
            slew_v_per_us,
            rise_per_transfer_v: slew_v_per_us * TRANSFER_NS * 1e-3,
            tau_ns,
            frames,
        });
    }
    Ok(Startup {
        error_mv: STARTUP_ERROR_MV,
        transfer_ns: TRANSFER_NS,
        target_v,
        hold_ff,
        scales,
    })
}

/// Transfers of `window_ns` each until a gap of `gap_v` has closed to `error_v`. In each
/// transfer the node slews while the gap is above I/gm (`linear_v`) and decays with tau
/// for the rest of the window. Between transfers the node holds.
pub fn startup_frames(
    gap_v: f64,
    error_v: f64,
    slew_v_per_us: f64,
    linear_v: f64,
    tau_ns: f64,
    window_ns: f64,
) -> Result<u32, String> {
    let inputs = [gap_v, error_v, slew_v_per_us, linear_v, tau_ns, window_ns];
    if inputs.iter().any(|v| !(v.is_finite() && *v > 0.0)) {
        return Err(format!("start-up inputs {inputs:?} must be positive numbers"));
    }
    let mut gap = gap_v;
    for frame in 1..=STARTUP_FRAME_LIMIT {
        gap = gap_after(gap, slew_v_per_us, linear_v, tau_ns, window_ns);
        if gap <= error_v {
            return Ok(frame);
        }
    }
    Err(format!(
        "the output is still {:.3} mV short after {STARTUP_FRAME_LIMIT} frames",
        gap * 1e3
    ))
}

/// What is left of a rising gap after `window_ns`: the node slews while the gap is above
/// I/gm (`linear_v`) and decays with tau for the rest of the window.
pub fn gap_after(gap_v: f64, slew_v_per_us: f64, linear_v: f64, tau_ns: f64, window_ns: f64) -> f64 {
    let mut gap = gap_v;
    let mut left_ns = window_ns;
    if gap > linear_v {
        let slewing_ns = (gap - linear_v) / slew_v_per_us * 1e3;
        if slewing_ns >= left_ns {
            return gap - slew_v_per_us * left_ns * 1e-3;
        }
        gap = linear_v;
        left_ns -= slewing_ns;
    }
    gap * (-left_ns / tau_ns).exp()
}

fn table(f: &Figures, sizing: &Path) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "Equations of {} at corner {} ({} C, {} V)",
        sizing.display(),
        f.corner,
        f.temp_c,
        f.vdd
    );
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        "Hold capacitance     stage 1 {:8.2} fF (C1 and switch junctions)   stage 2 {:8.2} fF (C2 and load)",
        f.hold_ff.stage1, f.hold_ff.stage2
    );
    let _ = writeln!(out);

    let _ = writeln!(out, "Ron·C of the transmission gate, stage 1");
    let _ = writeln!(out, "  {:>8} {:>10} {:>10}", "vin V", "Ron kOhm", "Ron·C ns");
    for p in &f.ron_c.points {
        let _ = writeln!(out, "  {:8.2} {:10.2} {:10.3}", p.vin, p.ron_kohm, p.ron_c_ns);
    }
    let _ = writeln!(out, "  worst {:.3} ns at {} V", f.ron_c.worst_ns, f.ron_c.worst_vin);
    let a = &f.acquisition;
    let _ = writeln!(
        out,
        "Acquisition, {} V step to {} mV   {:.2} ns; paper's clock rule 20 Ron·C = {:.2} ns",
        a.step_v, a.error_mv, a.time_ns, a.paper_period_ns
    );
    let _ = writeln!(out);

    let _ = writeln!(out, "Pedestal, mV, positive when the hold node rises");
    let _ = writeln!(
        out,
        "  {:>8} {:>8} {:>10} {:>10} {:>10}",
        "stage", "vin V", "charge", "overlap", "total"
    );
    for (stage, steps) in [("1", &f.pedestal.stage1), ("2", &f.pedestal.stage2)] {
        for s in steps {
            let _ = writeln!(
                out,
                "  {:>8} {:8.2} {:10.3} {:10.3} {:10.3}",
                stage, s.vin, s.charge_mv, s.overlap_mv, s.total_mv
            );
        }
    }
    let _ = writeln!(out);

    let d = &f.droop;
    let _ = writeln!(
        out,
        "Droop of stage 1 over {} us, positive when the hold node falls",
        d.hold_us
    );
    let _ = writeln!(
        out,
        "  {:>8} {:>8} {:>10} {:>10}",
        "hold V", "far V", "leak fA", "droop mV"
    );
    for p in &d.points {
        let _ = writeln!(
            out,
            "  {:8.2} {:8.2} {:10.2} {:10.5}",
            p.hold_v, p.far_v, p.leak_fa, p.droop_mv
        );
    }
    let _ = writeln!(out, "  worst {:.5} mV", d.worst_mv);
    let _ = writeln!(out);

    let _ = writeln!(
        out,
        "kT/C noise           stage 1 {:8.1} uV   stage 2 {:8.1} uV",
        f.ktc_uv.stage1, f.ktc_uv.stage2
    );
    let z = &f.noise_stage2;
    let _ = writeln!(
        out,
        "Stage-2 noise in track mode, follower output at {:.3} V, switch {:.2} kOhm, follower and load {:.3} of kT/C",
        z.follower_v, z.switch_kohm, z.follower_factor
    );
    let _ = writeln!(
        out,
        "  {:>3} {:>10} {:>8} {:>8} {:>10}",
        "n", "current nA", "gm uS", "gm·Ron", "noise uV"
    );
    for side in &z.sides {
        let _ = writeln!(
            out,
            "  {:>3} {:10.1} {:8.3} {:8.3} {:10.1}",
            side.n, side.current_na, side.follower_gm_us, side.gm_ron, side.noise_uv
        );
    }
    let _ = writeln!(out);

    let w = &f.follower;
    let _ = writeln!(out, "Follower at {:.1} nA on {:.2} fF", w.current_na, w.load_ff);
    let _ = writeln!(out, "  Vsg        {:8.3} V", w.vsg_v);
    let _ = writeln!(out, "  gm         {:8.3} uS", w.gm_us);
    let _ = writeln!(out, "  slew rate  {:8.3} V/us (rising)", w.slew_v_per_us);
    let _ = writeln!(out, "  C/gm       {:8.2} ns", w.tau_ns);
    let _ = writeln!(
        out,
        "  settling   {:8.1} ns ({} V rising step to {} mV)",
        w.settle_ns, w.step_v, w.error_mv
    );
    let _ = writeln!(out);

    let _ = writeln!(out, "Stage 2 driven by the follower, mV, whole channel charges");
    let _ = writeln!(
        out,
        "  {:>8} {:>10} {:>10} {:>10} {:>10}",
        "vin V", "out V", "switch", "overlap", "dummy"
    );
    for t in &f.stage2_terms {
        let _ = writeln!(
            out,
            "  {:8.2} {:10.3} {:10.3} {:10.3} {:10.3}",
            t.vin, t.follower_v, t.switch_charge_mv, t.switch_overlap_mv, t.dummy_charge_mv
        );
    }
    match &f.stage2_driven {
        None => {
            let _ = writeln!(out, "  split fractions left out (--no-split)");
        }
        Some(d) => {
            let _ = writeln!(out, "  with the split fractions of {}", d.fractions);
            let _ = writeln!(
                out,
                "  {:>10} {:>3} {:>8} {:>10} {:>10} {:>10}",
                "follower", "n", "vin V", "injection", "absorption", "net"
            );
            let signal = d.signal.iter().map(|s| ("signal", 1, s));
            let reference = d.reference.iter().map(|r| ("reference", r.n, &r.step));
            for (side, n, s) in signal.chain(reference) {
                let _ = writeln!(
                    out,
                    "  {:>10} {:>3} {:8.2} {:10.3} {:10.3} {:10.3}",
                    side, n, s.vin, s.injection_mv, s.absorption_mv, s.net_mv
                );
            }
            let _ = writeln!(out, "  differential, signal minus reference at n");
            let _ = writeln!(
                out,
                "  {:>8} {:>10} {:>10} {:>10} {:>10} {:>10} {:>10}",
                "n", "f switch", "f dummy", "bare -400", "bare +400", "dummy -400", "dummy +400"
            );
            for r in &d.reference {
                let _ = writeln!(
                    out,
                    "  {:>8} {:10.3} {:10.3} {:10.3} {:10.3} {:10.3} {:10.3}",
                    r.n,
                    r.switch_fraction,
                    r.dummy_fraction,
                    r.without_dummy.minus_mv,
                    r.without_dummy.plus_mv,
                    r.with_dummy.minus_mv,
                    r.with_dummy.plus_mv
                );
            }
        }
    }
    let _ = writeln!(out);

    let u = &f.startup;
    let _ = writeln!(
        out,
        "Start-up from discharged hold nodes to {} mV of {:.3} V on {:.2} fF, {} ns transfers",
        u.error_mv, u.target_v, u.hold_ff, u.transfer_ns
    );
    let _ = writeln!(
        out,
        "  {:>8} {:>10} {:>10} {:>10} {:>10} {:>8}",
        "n", "I nA", "V/us", "V/frame", "tau ns", "frames"
    );
    for s in &u.scales {
        let _ = writeln!(
            out,
            "  {:>8} {:10.1} {:10.3} {:10.3} {:10.2} {:>8}",
            s.n, s.current_na, s.slew_v_per_us, s.rise_per_transfer_v, s.tau_ns, s.frames
        );
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    fn fixture() -> Devices {
        Devices::read(&case("devices_fixture.toml")).unwrap()
    }

    fn sizing() -> Sizing {
        toml::from_str(&fs::read_to_string(case("equations_sizing.toml")).unwrap()).unwrap()
    }

    /// The fixture's typical MIM figure, so that capacitances at tt are the sizing's.
    const NOMINAL_MIM: f64 = 1.5;
    const GAMMA: f64 = 0.667;

    fn fractions() -> Fractions {
        let path = case("split_fixture.toml");
        Fractions {
            file: SplitFile::read(&path).unwrap(),
            path: path.display().to_string(),
        }
    }

    fn at_tt(devices: &Devices) -> Result<Figures, String> {
        evaluate(
            devices,
            "tt",
            &sizing(),
            NOMINAL_MIM,
            Overrides::default(),
            Some(&fractions()),
            GAMMA,
        )
    }

    fn role<'a>(devices: &'a mut Devices, corner: usize, name: &str) -> &'a mut DeviceFigures {
        devices.corner[corner]
            .device
            .iter_mut()
            .find(|d| d.role == name)
            .unwrap()
    }

    fn assert_close(got: f64, want: f64) {
        assert!(
            (got - want).abs() <= 1e-9 * want.abs().max(1e-3),
            "got {got}, want {want}"
        );
    }

    // Fixture thresholds at tt, interpolated from vsb = [0, 1, 2, 2.5]
    const VTN_165: f64 = 0.80 + 0.16 * 0.65;
    const VTP_165: f64 = 0.86 + 0.14 * 0.65;
    const VTP_090: f64 = 0.70 + 0.16 * 0.9;
    const C1_TT: f64 = 200.0 + (0.44 - 0.09 * 0.15 / 0.9) + (0.54 - 0.12 * 0.15 / 0.9);

    #[test]
    fn hold_capacitance_adds_the_junctions_at_mid_span() {
        let figures = at_tt(&fixture()).unwrap();
        assert_close(figures.hold_ff.stage1, C1_TT);
        assert_close(figures.hold_ff.stage2, 120.0 + 20.0);
    }

    #[test]
    fn ron_c_by_hand() {
        let figures = at_tt(&fixture()).unwrap();
        let at = |vin: f64| figures.ron_c.points.iter().find(|p| p.vin == vin).unwrap().clone();

        let g_165 = 100.0 * 0.3 / 0.45 * (3.3 - 1.65 - VTN_165) + 40.0 * 0.3 / 0.4 * (1.65 - VTP_165);
        assert_close(at(1.65).ron_kohm, 1000.0 / g_165);
        assert_close(at(1.65).ron_c_ns, 1000.0 / g_165 * C1_TT * 1e-3);

        // The NMOS is off at 2.4 V (Vtn 1.008 V above 0.9 V of drive)
        let g_240 = 40.0 * 0.3 / 0.4 * (2.4 - VTP_090);
        assert_close(at(2.4).ron_c_ns, 1000.0 / g_240 * C1_TT * 1e-3);
        assert_eq!(figures.ron_c.worst_vin, 2.4);
        assert_close(figures.ron_c.worst_ns, at(2.4).ron_c_ns);

        let a = &figures.acquisition;
        assert_close(a.time_ns, at(2.4).ron_c_ns * (1.5f64 / 1e-3).ln());
        assert!((a.time_ns / figures.ron_c.worst_ns - 7.31).abs() < 0.01);
        assert_close(a.paper_period_ns, 20.0 * at(2.4).ron_c_ns);
    }

    #[test]
    fn worst_ron_c_is_found_at_either_end_of_the_span() {
        let devices = fixture();
        let tt = &devices.corner[0];
        let (n, p) = (
            tt.device("switch_n", 0.3, 0.45).unwrap(),
            tt.device("switch_p", 0.3, 0.4).unwrap(),
        );

        let high = ron_c(n, p, &devices.vsb, 3.3, 200.0).unwrap();
        assert_eq!(high.worst_vin, 2.4);

        let (mut weak_n, mut strong_p) = (n.clone(), p.clone());
        weak_n.ucox_ua_per_v2 = 10.0;
        strong_p.ucox_ua_per_v2 = 400.0;
        let low = ron_c(&weak_n, &strong_p, &devices.vsb, 3.3, 200.0).unwrap();
        assert_eq!(low.worst_vin, 0.9);

        for result in [high, low] {
            let worst = result.points.iter().find(|p| p.vin == result.worst_vin).unwrap();
            assert_eq!(result.worst_ns, worst.ron_c_ns);
            assert!(result
                .points
                .iter()
                .filter(|p| p.vin != result.worst_vin)
                .all(|p| p.ron_c_ns < worst.ron_c_ns));
        }
        assert_eq!(greatest(&[3.0, 1.0, 2.0], |v| *v), Some(0));
        assert_eq!(greatest(&[1.0, 2.0, 3.0], |v| *v), Some(2));
    }

    #[test]
    fn a_gate_that_never_conducts_is_an_error() {
        let mut devices = fixture();
        role(&mut devices, 0, "switch_n").vt = vec![3.3; 4];
        role(&mut devices, 0, "switch_p").vt = vec![3.3; 4];
        assert!(at_tt(&devices).unwrap_err().contains("conducts"));
    }

    #[test]
    fn stage1_pedestal_by_hand() {
        let figures = at_tt(&fixture()).unwrap();
        let step = figures.pedestal.stage1.iter().find(|s| s.vin == 1.65).unwrap();
        let charge = (4.0 * 0.3 * 0.4 * (1.65 - VTP_165) - 4.0 * 0.3 * 0.45 * (3.3 - 1.65 - VTN_165)) / (2.0 * C1_TT);
        let overlap = (0.2 * 0.3 * (3.3 - 1.65 + VTP_165) - 0.4 * 0.3 * (1.65 + VTN_165)) / C1_TT;
        assert_close(step.charge_mv, charge * 1e3);
        assert_close(step.overlap_mv, overlap * 1e3);
        assert_close(step.total_mv, (charge + overlap) * 1e3);
        assert!(step.total_mv < -0.9 && step.total_mv > -0.92, "{}", step.total_mv);
        assert_eq!(
            figures.pedestal.stage1.iter().map(|s| s.vin).collect::<Vec<_>>(),
            vec![1.25, 1.65, 2.05]
        );
    }

    #[test]
    fn a_switch_that_is_off_at_its_input_gives_only_its_full_swing_overlap() {
        let devices = fixture();
        let tt = &devices.corner[0];
        let p = tt.device("switch_p", 0.3, 0.4).unwrap();
        let n = tt.device("switch_n", 0.3, 0.45).unwrap();
        // |Vtp| = 1.048 V at 0.9 V in, so the PMOS never turns on and its gate swings all of vdd
        let (charge, overlap) = hold_step(p, Channel::P, &devices.vsb, 3.3, 0.9, 200.0).unwrap();
        assert_eq!(charge, 0.0);
        assert_close(overlap, 0.2 * 0.3 * 3.3 / 200.0);
        let (charge, overlap) = hold_step(n, Channel::N, &devices.vsb, 3.3, 2.4, 200.0).unwrap();
        assert_eq!(charge, 0.0);
        assert_close(overlap, -0.4 * 0.3 * 3.3 / 200.0);
    }

    #[test]
    fn stage2_pedestal_by_hand() {
        let figures = at_tt(&fixture()).unwrap();
        let step = figures.pedestal.stage2.iter().find(|s| s.vin == 2.4).unwrap();
        let charge = 4.0 * 0.3 * 0.4 * (2.4 - VTP_090) / (2.0 * 140.0);
        let overlap = 0.2 * 0.3 * (3.3 - 2.4 + VTP_090) / 140.0;
        assert_close(step.charge_mv, charge * 1e3);
        assert_close(step.overlap_mv, overlap * 1e3);
        assert!(step.total_mv > 0.0);
        assert_eq!(
            figures.pedestal.stage2.iter().map(|s| s.vin).collect::<Vec<_>>(),
            vec![2.0, 2.4, 2.8]
        );
    }

    #[test]
    fn droop_by_hand_and_its_worst_of_either_sign() {
        let mut devices = fixture();
        let figures = at_tt(&devices).unwrap();
        let pairs: Vec<(f64, f64)> = figures.droop.points.iter().map(|p| (p.hold_v, p.far_v)).collect();
        assert_eq!(pairs.len(), 3 * 5 - 3);
        assert_eq!((pairs[0], pairs[11]), ((1.25, 0.9), (2.05, 2.4)));

        // The fixture's leakage is 2 (hold - far) + 0.1 fA for the NMOS and 3 (hold - far)
        // + 0.2 fA for the PMOS, largest at 2.05 V held with 0.9 V on the input
        let falling = figures
            .droop
            .points
            .iter()
            .find(|p| (p.hold_v, p.far_v) == (2.05, 0.9))
            .unwrap();
        assert_close(falling.leak_fa, 5.0 * 1.15 + 0.3);
        assert_close(falling.droop_mv, 6.05e-15 * 16e-6 / (C1_TT * 1e-15) * 1e3);
        assert_close(figures.droop.worst_mv, falling.droop_mv);

        // Row 1.25 V, column 2.4 V: -3.25 fA becomes -20 fA, rising past the falling worst
        role(&mut devices, 0, "switch_p").leak_fa[0][5] = -20.0;
        let rising = at_tt(&devices).unwrap().droop;
        assert_close(rising.worst_mv, (-20.0 - 2.2) * 1e-15 * 16e-6 / (C1_TT * 1e-15) * 1e3);
    }

    #[test]
    fn stage2_droop_adds_the_dummy_on_the_hold_node() {
        let figures = at_tt(&fixture()).unwrap();
        let d = &figures.droop_stage2;
        assert_eq!(d.points.len(), 6);
        // Switch 3 (hold - far) + 0.2 fA, and the dummy's 0.2 fA with both sides on hold
        let worst = d.points.iter().find(|p| (p.hold_v, p.far_v) == (2.8, 2.0)).unwrap();
        assert_close(worst.leak_fa, 3.0 * 0.8 + 0.2 + 0.2);
        assert_close(worst.droop_mv, 2.8e-15 * 16e-6 / (140e-15) * 1e3);
        assert_close(d.worst_mv, worst.droop_mv);
    }

    #[test]
    fn droop_without_an_unequal_pair_or_a_table_entry_is_an_error() {
        let devices = fixture();
        let tt = &devices.corner[0];
        let (n, p) = (
            tt.device("switch_n", 0.3, 0.45).unwrap(),
            tt.device("switch_p", 0.3, 0.4).unwrap(),
        );
        let table = (devices.hold.as_slice(), devices.far.as_slice());
        let error = droop(&[n, p], &[], table, &[1.25], &[1.25], 200.0).unwrap_err();
        assert!(error.contains("no pair"), "{error}");
        let error = droop(&[n, p], &[], table, &[1.3], &[0.9], 200.0).unwrap_err();
        assert!(error.contains("no hold voltage of 1.3 V"), "{error}");
    }

    #[test]
    fn ktc_of_200_ff_at_27_c() {
        assert!((ktc_uv(200.0, 27.0) - 143.9).abs() < 0.05, "{}", ktc_uv(200.0, 27.0));

        // C2 at ff_cold is on the fixture's bcs MIM, 1.35 against a typical 1.5 fF/um2
        let figures = evaluate(
            &fixture(),
            "ff_cold",
            &sizing(),
            NOMINAL_MIM,
            Overrides::default(),
            None,
            GAMMA,
        )
        .unwrap();
        let c2_ff = 120.0 * 1.35 / 1.5 + 20.0;
        assert_close(figures.hold_ff.stage2, c2_ff);
        assert_close(
            figures.ktc_uv.stage2,
            (1.380649e-23 * 233.15 / (c2_ff * 1e-15)).sqrt() * 1e6,
        );
    }

    #[test]
    fn follower_by_hand() {
        let figures = at_tt(&fixture()).unwrap();
        let f = &figures.follower;
        let ut = 1.380649e-23 * 300.15 / 1.602176634e-19;
        let specific_ua = 2.0 * 1.4 * 160.0 * ut * ut;
        let current_ua = |vsg: f64| specific_ua * (1.0 + ((vsg - 0.70) / (2.0 * 1.4 * ut)).exp()).ln().powi(2);

        assert_close(f.current_na, 200.0 * 3.0);
        assert_close(f.load_ff, 140.0);
        assert!((current_ua(f.vsg_v) - 0.6).abs() < 1e-9);
        let s = (0.6f64 / specific_ua).sqrt();
        assert_close(f.vsg_v, 0.70 + 2.0 * 1.4 * ut * (s.exp() - 1.0).ln());
        let slope_us = (current_ua(f.vsg_v + 1e-6) - current_ua(f.vsg_v - 1e-6)) / 2e-6;
        assert!(
            (f.gm_us - slope_us).abs() < 1e-6 * slope_us,
            "{} against {slope_us}",
            f.gm_us
        );

        assert_close(f.slew_v_per_us, 600.0 / 140.0);
        assert_close(f.tau_ns, 140.0 / f.gm_us);
        let linear_v = 0.6 / f.gm_us;
        assert_close(
            f.settle_ns,
            (1.5 - linear_v) / (600.0 / 140.0) * 1e3 + f.tau_ns * (linear_v / 0.2e-3).ln(),
        );
    }

    #[test]
    fn stage2_noise_by_hand() {
        assert!((stage2_noise_uv(200.0, 1.5, 0.25) - 236.643).abs() < 1e-3);

        let figures = at_tt(&fixture()).unwrap();
        let f = &figures.follower;
        let noise = &figures.noise_stage2;
        let ut = 1.380649e-23 * 300.15 / 1.602176634e-19;

        // The 3/4 um load at 40 uA/V2 carries the follower's 600 nA
        let beta_ua = 40.0 * 3.0 / 4.0;
        let s = (0.6f64 / (2.0 * 1.4 * beta_ua * ut * ut)).sqrt();
        let load_gm_us = 2.0 * beta_ua * ut * s * (1.0 - (-s).exp());
        assert_close(noise.load_gm_us, load_gm_us);

        // The 0.3/0.4 um switch at the follower output, its threshold at vsb = 3.3 V - v
        let v = 1.65 + f.vsg_v;
        let switch_kohm = 1e3 / (40.0 * 0.3 / 0.4 * (v - (0.70 + 0.16 * (3.3 - v))));
        assert_close(noise.follower_v, v);
        assert_close(noise.switch_kohm, switch_kohm);

        let factor = 0.667 * (1.4 + 1.4 * load_gm_us / f.gm_us);
        assert_close(noise.follower_factor, factor);
        let ktc = (1.380649e-23f64 * 300.15 / 140e-15).sqrt() * 1e6;
        let ns: Vec<u32> = noise.sides.iter().map(|side| side.n).collect();
        assert_eq!(ns, [1, 2, 4]);
        for side in &noise.sides {
            let n = f64::from(side.n);
            let gm_ron = f.gm_us / n * switch_kohm * 1e-3;
            assert_close(side.current_na, 600.0 / n);
            assert_close(side.gm_ron, gm_ron);
            assert_close(side.noise_uv, ktc * ((gm_ron + factor) / (1.0 + gm_ron)).sqrt());
        }
        // A weaker reference follower leaves more of the switch's noise on its node
        assert!(noise.sides[2].noise_uv > noise.sides[0].noise_uv);
    }

    #[test]
    fn a_stage2_switch_that_does_not_conduct_is_an_error() {
        let devices = fixture();
        let switch = devices.corner("tt").unwrap().device("stage2_switch", 0.3, 0.4).unwrap();
        // At 0.8 V the source-bulk voltage is 2.5 V, where |Vtp| is 1.06 V
        let error = pmos_switch_us(switch, &devices.vsb, 3.3, 0.8).unwrap_err();
        assert!(error.contains("does not conduct"), "{error}");
        assert_close(
            pmos_switch_us(switch, &devices.vsb, 3.3, 2.3).unwrap(),
            30.0 * (2.3 - 0.86),
        );
    }

    #[test]
    fn driven_terms_by_hand() {
        let devices = fixture();
        let switch = devices.corner[0].device("stage2_switch", 0.3, 0.4).unwrap();
        // At 2.3 V the switch sees vsb = 1.0 V, where the fixture's |Vt| is 0.86 V
        let terms = driven_terms(switch, switch, &devices.vsb, 3.3, 1.65, 2.3, 140.0).unwrap();
        let gate_ff = 4.0 * 0.3 * 0.4;
        assert_close(terms.switch_charge_mv, gate_ff * (2.3 - 0.86) / 140.0 * 1e3);
        assert_close(terms.switch_overlap_mv, 0.2 * 0.3 * (3.3 - 2.3 + 0.86) / 140.0 * 1e3);
        assert_close(
            terms.dummy_charge_mv,
            (gate_ff * (2.3 - 0.86) + 2.0 * 0.2 * 0.3 * 3.3) / 140.0 * 1e3,
        );
        assert!(
            (terms.dummy_charge_mv - 7.766).abs() < 1e-3,
            "{}",
            terms.dummy_charge_mv
        );
    }

    fn terms(vin: f64, switch: f64, overlap: f64, dummy: f64) -> DrivenTerms {
        DrivenTerms {
            vin,
            follower_v: vin + 0.75,
            switch_charge_mv: switch,
            switch_overlap_mv: overlap,
            dummy_charge_mv: dummy,
        }
    }

    #[test]
    fn split_fractions_and_differential_steps_by_hand() {
        let rising = [
            terms(1.25, 4.0, 1.0, 7.0),
            terms(1.65, 6.0, 0.8, 9.0),
            terms(2.05, 8.0, 0.6, 11.0),
        ];
        let driven = stage2_driven(&rising, &fractions()).unwrap();

        // n = 1: 0.75 of the switch's charge and 0.9 of the dummy's
        let low = &driven.signal[0];
        assert_close(low.injection_mv, 0.75 * 4.0 + 1.0);
        assert_close(low.absorption_mv, -0.9 * 7.0);
        assert_close(low.net_mv, 4.0 - 6.3);
        let middle = &driven.signal[1];
        assert_close(middle.injection_mv, 0.75 * 6.0 + 0.8);

        // n = 4: the reference at 1.65 V takes 0.9 of the switch's charge
        let four = driven.reference.iter().find(|r| r.n == 4).unwrap();
        assert_close(four.step.injection_mv, 0.9 * 6.0 + 0.8);
        assert_close(four.without_dummy.minus_mv, 4.0 - 6.2);
        assert_close(four.without_dummy.plus_mv, 0.75 * 8.0 + 0.6 - 6.2);
        assert_close(four.with_dummy.minus_mv, (4.0 - 6.3) - (6.2 - 8.1));
        assert_close(four.with_dummy.plus_mv, (6.6 - 9.9) - (6.2 - 8.1));

        // At n = 1 signal and reference are one circuit, so the two ends are opposite
        let one = driven.reference.iter().find(|r| r.n == 1).unwrap();
        assert_close(one.without_dummy.minus_mv, 4.0 - 5.3);
        assert_close(one.without_dummy.plus_mv, 6.6 - 5.3);

        // The same terms falling with the input swap the signs of both ends
        let falling = [
            terms(1.25, 8.0, 0.6, 11.0),
            terms(1.65, 6.0, 0.8, 9.0),
            terms(2.05, 4.0, 1.0, 7.0),
        ];
        let swapped = stage2_driven(&falling, &fractions()).unwrap();
        let one = swapped.reference.iter().find(|r| r.n == 1).unwrap();
        assert_close(one.without_dummy.minus_mv, 6.6 - 5.3);
        assert_close(one.without_dummy.plus_mv, 4.0 - 5.3);
        assert_eq!(driven.reference.iter().map(|r| r.n).collect::<Vec<_>>(), vec![1, 2, 4]);
    }

    #[test]
    fn stage2_steps_need_their_inputs() {
        let error = stage2_driven(&[terms(1.25, 4.0, 1.0, 7.0)], &fractions()).unwrap_err();
        assert!(error.contains("no stage-2 terms at vin = 2.05 V"), "{error}");
    }

    #[test]
    fn without_split_fractions_only_the_terms_are_given() {
        let figures = evaluate(
            &fixture(),
            "tt",
            &sizing(),
            NOMINAL_MIM,
            Overrides::default(),
            None,
            GAMMA,
        )
        .unwrap();
        assert!(figures.stage2_driven.is_none());
        assert_eq!(figures.stage2_terms.len(), 3);
        let with = at_tt(&fixture()).unwrap();
        for (bare, split) in figures.stage2_terms.iter().zip(&with.stage2_terms) {
            assert_close(bare.switch_charge_mv, split.switch_charge_mv);
        }
        assert_close(with.stage2_terms[1].follower_v, 1.65 + with.follower.vsg_v);
    }

    #[test]
    fn startup_frames_by_hand() {
        // 0.9 V of slewing at 1 V/us takes 900 ns: 0.4 V in each of the first two
        // transfers, then 100 ns of slewing and 300 ns of a 10 ns tail in the third
        assert_eq!(startup_frames(1.0, 1e-3, 1.0, 0.1, 10.0, 400.0), Ok(3));

        // Inside I/gm the gap falls by e^-4 a transfer: 0.1 V, 1.83 mV, 33.5 uV
        let after_one = 0.1 * (-4.0f64).exp();
        assert_eq!(startup_frames(0.1, after_one * 1.000001, 1.0, 0.2, 100.0, 400.0), Ok(1));
        assert_eq!(startup_frames(0.1, after_one * 0.999999, 1.0, 0.2, 100.0, 400.0), Ok(2));

        let stuck = startup_frames(1.0, 1e-3, 1e-6, 0.1, 10.0, 400.0).unwrap_err();
        assert!(stuck.contains("after 1000 frames"), "{stuck}");
        assert!(startup_frames(1.0, 1e-3, 1.0, 0.1, f64::NAN, 400.0).is_err());
    }

    #[test]
    fn startup_slows_with_the_reference_scale() {
        let figures = at_tt(&fixture()).unwrap();
        let (f, u) = (&figures.follower, &figures.startup);
        assert_close(u.target_v, 1.65 + f.vsg_v);
        assert_close(u.hold_ff, 140.0);
        let scales: Vec<u32> = u.scales.iter().map(|s| s.n).collect();
        assert_eq!(scales, vec![1, 2, 4]);
        for s in &u.scales {
            let n = f64::from(s.n);
            assert_close(s.current_na, 600.0 / n);
            assert_close(s.slew_v_per_us, 600.0 / n / 140.0);
            assert_close(s.rise_per_transfer_v, 600.0 / n / 140.0 * 0.4);
            assert_close(s.tau_ns, 140.0 * n / f.gm_us);
            let linear_v = 0.6 / f.gm_us;
            assert_eq!(
                Ok(s.frames),
                startup_frames(u.target_v, 1e-3, s.slew_v_per_us, linear_v, s.tau_ns, 400.0)
            );
        }
        // At n = 4, 2.43 V less 68 mV of I/gm slews at 0.43 V a transfer for 5.5 transfers,
        // and 193 ns of a 63 ns tail in the sixth leaves 3.2 mV
        assert_eq!(u.scales.iter().map(|s| s.frames).collect::<Vec<_>>(), vec![2, 4, 7]);
    }

    #[test]
    fn follower_overrides_move_only_the_follower() {
        let overrides = Overrides {
            follower_current_na: Some(300.0),
            load_ff: Some(120.0),
        };
        let figures = evaluate(&fixture(), "tt", &sizing(), NOMINAL_MIM, overrides, None, GAMMA).unwrap();
        assert_eq!((figures.follower.current_na, figures.follower.load_ff), (300.0, 120.0));
        assert_close(figures.follower.slew_v_per_us, 2.5);
        assert_close(figures.hold_ff.stage2, 140.0);

        let negative = Overrides {
            load_ff: Some(-1.0),
            ..Overrides::default()
        };
        assert!(
            evaluate(&fixture(), "tt", &sizing(), NOMINAL_MIM, negative, None, GAMMA)
                .unwrap_err()
                .contains("--load-ff")
        );
    }

    #[test]
    fn settling_is_exponential_only_below_i_over_gm() {
        let exponential = 10.0 * (0.05f64 / 2e-4).ln();
        assert_close(settle_ns(0.05, 2e-4, 4.0, 0.1, 10.0), exponential);
        let at_limit = settle_ns(0.1, 2e-4, 4.0, 0.1, 10.0);
        let just_past = settle_ns(0.1 + 4e-3, 2e-4, 4.0, 0.1, 10.0);
        assert_close(at_limit, 10.0 * (0.1f64 / 2e-4).ln());
        assert_close(just_past, 4e-3 / 4.0 * 1e3 + at_limit);
    }

    #[test]
    fn interpolation_stops_at_the_ends_of_a_table() {
        let (xs, ys) = ([0.0, 1.0, 2.0], [0.5, 0.7, 1.1]);
        assert_close(interpolate(&xs, &ys, 1.5, "test").unwrap(), 0.9);
        assert_close(interpolate(&xs, &ys, 0.25, "test").unwrap(), 0.55);
        assert_close(interpolate(&xs, &ys, 2.0, "test").unwrap(), 1.1);
        assert_close(interpolate(&xs, &ys, 0.0, "test").unwrap(), 0.5);
        assert!(interpolate(&xs, &ys, 2.001, "test").unwrap_err().contains("outside"));
        assert!(interpolate(&xs, &ys, -0.001, "test").unwrap_err().contains("outside"));
        assert!(interpolate(&[0.0, 2.0, 1.0], &ys, 0.5, "test")
            .unwrap_err()
            .contains("ascending"));
    }

    #[test]
    fn a_voltage_outside_the_tables_is_refused() {
        let mut devices = fixture();
        devices.corner[0].vdd = 4.0;
        let error = at_tt(&devices).unwrap_err();
        assert!(error.contains("outside the switch_p threshold table"), "{error}");

        let mut shifted = fixture();
        shifted.vsb = vec![0.1, 1.0, 2.0, 2.5];
        let error = at_tt(&shifted).unwrap_err();
        assert!(error.contains("outside"), "{error}");
    }

    #[test]
    fn figures_taken_at_other_sizes_are_refused() {
        for (name, width) in [
            ("switch_n", 0.35),
            ("switch_p", 0.35),
            ("follower", 4.5),
            ("load", 3.5),
            ("stage2_switch", 0.4),
        ] {
            let mut devices = fixture();
            role(&mut devices, 0, name).w = width;
            let error = at_tt(&devices).unwrap_err();
            assert!(
                error.contains(&format!("the figures of {name} were taken at {width}/")),
                "{error}"
            );
        }
    }

    #[test]
    fn a_missing_or_garbled_file_another_kit_or_corner_is_refused() {
        let missing = read_devices(&case("devices_missing.toml"), "ihp-sg13g2").unwrap_err();
        assert!(missing.contains("cannot read device figures"), "{missing}");
        let garbled = read_devices(&case("devices_garbled.toml"), "ihp-sg13g2").unwrap_err();
        assert!(garbled.contains("cannot parse device figures"), "{garbled}");
        let kit = read_devices(&case("devices_fixture.toml"), "nokit").unwrap_err();
        assert!(kit.contains("not 'nokit'"), "{kit}");
        let corner = evaluate(
            &fixture(),
            "ss_hot",
            &sizing(),
            NOMINAL_MIM,
            Overrides::default(),
            None,
            GAMMA,
        )
        .unwrap_err();
        assert!(corner.contains("no device figures for corner 'ss_hot'"), "{corner}");
    }

    #[test]
    fn json_keys_follow_the_contract() {
        let value = serde_json::to_value(at_tt(&fixture()).unwrap()).unwrap();
        let keys = |v: &serde_json::Value| v.as_object().unwrap().keys().cloned().collect::<Vec<_>>().join(",");
        assert_eq!(
            keys(&value),
            "acquisition,corner,droop,droop_stage2,follower,hold_ff,ktc_uv,noise_stage2,pedestal,ron_c,stage2_driven,stage2_terms,startup,temp_c,vdd"
        );
        assert_eq!(keys(&value["hold_ff"]), "stage1,stage2");
        assert_eq!(keys(&value["ron_c"]), "points,worst_ns,worst_vin");
        assert_eq!(keys(&value["ron_c"]["points"][0]), "ron_c_ns,ron_kohm,vin");
        assert_eq!(keys(&value["acquisition"]), "error_mv,paper_period_ns,step_v,time_ns");
        assert_eq!(keys(&value["pedestal"]), "stage1,stage2");
        assert_eq!(
            keys(&value["pedestal"]["stage2"][0]),
            "charge_mv,overlap_mv,total_mv,vin"
        );
        assert_eq!(keys(&value["droop"]), "hold_us,points,worst_mv");
        assert_eq!(keys(&value["droop"]["points"][0]), "droop_mv,far_v,hold_v,leak_fa");
        assert_eq!(keys(&value["ktc_uv"]), "stage1,stage2");
        assert_eq!(
            keys(&value["noise_stage2"]),
            "follower_factor,follower_v,gamma,load_gm_us,sides,switch_kohm"
        );
        assert_eq!(
            keys(&value["noise_stage2"]["sides"][0]),
            "current_na,follower_gm_us,gm_ron,n,noise_uv"
        );
        assert_eq!(
            keys(&value["follower"]),
            "current_na,error_mv,gm_us,load_ff,settle_ns,slew_v_per_us,step_v,tau_ns,vsg_v"
        );
        assert_eq!(
            (
                value["acquisition"]["step_v"].as_f64(),
                value["acquisition"]["error_mv"].as_f64()
            ),
            (Some(1.5), Some(1.0))
        );
        assert_eq!(
            keys(&value["stage2_terms"][0]),
            "dummy_charge_mv,follower_v,switch_charge_mv,switch_overlap_mv,vin"
        );
        assert_eq!(keys(&value["stage2_driven"]), "fractions,reference,signal");
        assert_eq!(
            keys(&value["stage2_driven"]["signal"][0]),
            "absorption_mv,injection_mv,net_mv,vin"
        );
        assert_eq!(
            keys(&value["stage2_driven"]["reference"][0]),
            "dummy_fraction,n,step,switch_fraction,with_dummy,without_dummy"
        );
        assert_eq!(
            keys(&value["stage2_driven"]["reference"][0]["with_dummy"]),
            "minus_mv,plus_mv"
        );
        assert_eq!(keys(&value["startup"]), "error_mv,hold_ff,scales,target_v,transfer_ns");
        assert_eq!(
            keys(&value["startup"]["scales"][0]),
            "current_na,frames,n,rise_per_transfer_v,slew_v_per_us,tau_ns"
        );
        assert_eq!(value["droop"]["hold_us"].as_f64(), Some(16.0));
        assert_eq!(
            (
                value["follower"]["step_v"].as_f64(),
                value["follower"]["error_mv"].as_f64()
            ),
            (Some(1.5), Some(0.2))
        );
    }
}
