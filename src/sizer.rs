//! The least-current sizer behind `slate size`. Every candidate of the settings' grid is
//! judged at every corner with the figures of the equations, each made worse by its
//! margin, against the binding rows of the limits file, and the feasible candidate of
//! least supply current is kept. The figures of the stage-1 cell, the stage-2 node and
//! the follower depend on few knobs each, so they are worked out once per corner for each
//! combination of their own knobs and then combined for every candidate.

use std::collections::{BTreeMap, HashMap};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use clap::Args;
use serde::{Deserialize, Serialize};

use crate::corners;
use crate::devices::{CornerFigures, DeviceFigures, Devices};
use crate::equations::{self as eq, read_devices};
use crate::kit::Kit;
use crate::layout::column;
use crate::output::write_atomic;
use crate::physics::thermal_voltage;
use crate::settings::{self, Settings};
use crate::sizing::{self, Bias, Device, Hold, Sizing, Stage2, Switch};
use crate::split::{self, SplitFile, REFERENCE_SCALES};
use crate::study;

pub const ACCURACY_PATH: &str = "data/accuracy.toml";
pub const CHANNELS: f64 = 8.0;
/// Acquisition steps between the ends of the 1.5 V step of the acquisition row, V.
const ACQUISITION_STEP: (f64, f64) = (0.9, 2.4);
/// Top of the span at the stage-1 input, where the follower's load has least headroom.
const SPAN_TOP_V: f64 = 2.05;
/// How many candidates after the chosen one the report names.
const RUNNERS_UP: usize = 3;

#[derive(Args, Debug)]
pub struct Options {
    /// Sizer settings: grid, margins and held-back shares
    #[arg(long, default_value = settings::DEFAULT_PATH)]
    pub settings: PathBuf,
    /// Device figures at every size of the grid
    #[arg(long, default_value = crate::devices::DEFAULT_PATH)]
    pub devices: PathBuf,
    /// Measured accuracy of the equations and the simulated stage-2 steps
    #[arg(long, default_value = ACCURACY_PATH)]
    pub accuracy: PathBuf,
    /// Split fractions of the follower-driven stage-2 step
    #[arg(long, default_value = split::DEFAULT_PATH)]
    pub split: PathBuf,
    /// Limits file whose corners and rows are met
    #[arg(long, default_value = corners::LIMITS_PATH)]
    pub limits: PathBuf,
    /// File the chosen sizing is written to
    #[arg(long, default_value = sizing::DEFAULT_PATH)]
    pub out: PathBuf,
    /// Judge this sizing at every corner instead of searching, and write no sizing
    #[arg(long)]
    pub evaluate: Option<PathBuf>,
    /// Also write the report as reStructuredText to this file
    #[arg(long)]
    pub report: Option<PathBuf>,
    /// Print the figures of the chosen or judged sizing as JSON instead of the report
    #[arg(long)]
    pub json: bool,
    /// Write the noise study's curve to this file
    #[arg(long)]
    pub study_curve: Option<PathBuf>,
    /// Write the least-current sizing of the noise study that meets the noise row to this file
    #[arg(long)]
    pub study_sizing: Option<PathBuf>,
}

// Limits

#[derive(Deserialize)]
struct LimitsFile {
    #[serde(default)]
    spec: Vec<SpecRow>,
}

#[derive(Deserialize)]
struct SpecRow {
    name: String,
    max: Option<f64>,
}

/// The rows of the limits file that the sizer meets or prints, in their own units.
#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub acquisition_mv: f64,
    pub pedestal_mv: f64,
    pub droop_mv: f64,
    pub supply_ua: f64,
    pub inl_mv: f64,
    pub noise_uv: f64,
    pub area_um2: f64,
}

impl Limits {
    pub fn read(path: &Path) -> Result<Limits, String> {
        let text = fs::read_to_string(path).map_err(|e| format!("cannot read limits {}: {e}", path.display()))?;
        Limits::parse(&text).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Limits, String> {
        let file: LimitsFile = toml::from_str(text).map_err(|e| format!("cannot parse: {e}"))?;
        let max = |name: &str| {
            file.spec
                .iter()
                .find(|row| row.name == name)
                .and_then(|row| row.max)
                .filter(|v| v.is_finite() && *v > 0.0)
                .ok_or_else(|| format!("no row '{name}' with a positive max"))
        };
        Ok(Limits {
            acquisition_mv: max("acquisition")?,
            pedestal_mv: max("pedestal")?,
            droop_mv: max("droop")?,
            supply_ua: max("supply_current")?,
            inl_mv: max("inl")?,
            noise_uv: max("noise")?,
            area_um2: max("area")?,
        })
    }
}

// Accuracy

#[derive(Clone, Debug, Deserialize)]
pub struct Accuracy {
    pub figure: Vec<AccuracyFigure>,
    pub stage2_differential: Vec<MeasuredDifferential>,
    pub driven_bias: BTreeMap<String, MeasuredBias>,
    pub sizing: MeasuredSizing,
}

#[derive(Clone, Debug, Deserialize)]
pub struct AccuracyFigure {
    pub name: String,
    pub least_margin: f64,
}

#[derive(Clone, Debug, Deserialize)]
pub struct MeasuredDifferential {
    pub corner: String,
    pub n: u32,
    pub dummy: bool,
    pub simulated_minus_mv: f64,
    pub simulated_plus_mv: f64,
}

#[derive(Clone, Debug, Deserialize)]
pub struct MeasuredBias {
    pub current_na: f64,
}

/// The sizes the comparison ran at.
#[derive(Clone, Debug, Deserialize)]
pub struct MeasuredSizing {
    pub stage2_switch_w: f64,
    pub stage2_switch_l: f64,
    pub dummy_w: f64,
    pub dummy_l: f64,
    pub c2_ff: f64,
    pub load_ff: f64,
    pub ibias_na: f64,
    pub mirror_ratio: f64,
}

impl Accuracy {
    pub fn read(path: &Path) -> Result<Accuracy, String> {
        let text = fs::read_to_string(path).map_err(|e| {
            format!(
                "cannot read the accuracy of the equations {}: {e}; `make accuracy` writes it",
                path.display()
            )
        })?;
        let accuracy: Accuracy =
            toml::from_str(&text).map_err(|e| format!("cannot parse the accuracy file {}: {e}", path.display()))?;
        Ok(accuracy)
    }

    pub fn least_margin(&self, name: &str) -> Result<f64, String> {
        let value = self
            .figure
            .iter()
            .find(|f| f.name == name)
            .map(|f| f.least_margin)
            .ok_or_else(|| format!("the accuracy file has no figure '{name}'"))?;
        if !value.is_finite() {
            return Err(format!(
                "the least margin of '{name}' is {value}: a ratio of the wrong sign can be covered by no margin"
            ));
        }
        Ok(value)
    }

    /// The simulated differential stage-2 step with the dummy at `corner` and scale `n`.
    fn differential(&self, corner: &str, n: u32) -> Result<(f64, f64), String> {
        let found: Vec<&MeasuredDifferential> = self
            .stage2_differential
            .iter()
            .filter(|d| d.corner == corner && d.n == n && d.dummy)
            .collect();
        match found.as_slice() {
            [one] => Ok((one.simulated_minus_mv, one.simulated_plus_mv)),
            _ => Err(format!(
                "the accuracy file has {} stage-2 differential steps with the dummy at {corner}, n = {n}, not one",
                found.len()
            )),
        }
    }

    /// The simulated follower current over the nominal one at `corner`.
    fn current_factor(&self, corner: &str) -> Result<f64, String> {
        let bias = self
            .driven_bias
            .get(corner)
            .ok_or_else(|| format!("the accuracy file has no follower current at {corner}"))?;
        let nominal = self.sizing.ibias_na * self.sizing.mirror_ratio;
        let factor = bias.current_na / nominal;
        if !(factor.is_finite() && factor > 0.0) {
            return Err(format!("the follower current at {corner} is {} nA", bias.current_na));
        }
        Ok(factor)
    }
}

/// Refuses a margin below the least margin that data/accuracy.toml measured for it.
pub fn check_margins(settings: &Settings, accuracy: &Accuracy) -> Result<(), String> {
    let m = &settings.margin;
    let pairs: [(&str, f64, &[&str]); 7] = [
        ("ron_c", m.ron_c, &["ron_c"]),
        ("pedestal_stage1", m.pedestal_stage1, &["pedestal_stage1"]),
        ("stage2_step", m.stage2_step, &["stage2_injection", "stage2_absorption"]),
        ("droop", m.droop, &["droop", "leakage"]),
        ("follower_settle", m.follower_settle, &["follower_settle"]),
        ("startup", m.startup, &["startup_rise"]),
        ("noise", m.noise, &["ktc_stage1", "noise_stage2"]),
    ];
    for (setting, value, figures) in pairs {
        for figure in figures {
            let least = accuracy.least_margin(figure)?;
            if value < least {
                return Err(format!(
                    "margin.{setting} = {value} is below the least margin {least} of '{figure}' in the accuracy file"
                ));
            }
        }
    }
    Ok(())
}

// Candidates

/// Knobs of a candidate as indices into the grid.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Candidate {
    pub nmos: (usize, usize),
    pub pmos: (usize, usize),
    pub c1: usize,
    pub stage2_switch: (usize, usize),
    pub dummy: (usize, usize),
    pub c2: usize,
    pub follower: (usize, usize),
    pub load: (usize, usize),
    pub ratio: usize,
    pub scale: usize,
}

/// Every candidate of the grid, in one fixed order.
pub fn candidates(settings: &Settings) -> Vec<Candidate> {
    let g = &settings.grid;
    let lengths = [
        g.nmos_w.len(),
        g.nmos_l.len(),
        g.pmos_w.len(),
        g.pmos_l.len(),
        g.c1_ff.len(),
        g.stage2_switch_w.len(),
        g.stage2_switch_l.len(),
        g.dummy_w.len(),
        g.dummy_l.len(),
        g.c2_ff.len(),
        g.follower_w.len(),
        g.follower_l.len(),
        g.load_w.len(),
        g.load_l.len(),
        g.mirror_ratio.len(),
        g.reference_scale.len(),
    ];
    let total: usize = lengths.iter().product();
    let mut all = Vec::with_capacity(total);
    let mut digits = [0usize; 16];
    for _ in 0..total {
        let d = digits;
        all.push(Candidate {
            nmos: (d[0], d[1]),
            pmos: (d[2], d[3]),
            c1: d[4],
            stage2_switch: (d[5], d[6]),
            dummy: (d[7], d[8]),
            c2: d[9],
            follower: (d[10], d[11]),
            load: (d[12], d[13]),
            ratio: d[14],
            scale: d[15],
        });
        for place in (0..16).rev() {
            digits[place] += 1;
            if digits[place] < lengths[place] {
                break;
            }
            digits[place] = 0;
        }
    }
    all
}

impl Candidate {
    pub fn sizing(&self, settings: &Settings) -> Sizing {
        let g = &settings.grid;
        Sizing {
            switch: Switch {
                nmos_w: g.nmos_w[self.nmos.0],
                nmos_l: g.nmos_l[self.nmos.1],
                pmos_w: g.pmos_w[self.pmos.0],
                pmos_l: g.pmos_l[self.pmos.1],
            },
            hold: Hold {
                c1_ff: g.c1_ff[self.c1],
            },
            follower: Device {
                w: g.follower_w[self.follower.0],
                l: g.follower_l[self.follower.1],
            },
            load: Device {
                w: g.load_w[self.load.0],
                l: g.load_l[self.load.1],
            },
            stage2: Stage2 {
                switch_w: g.stage2_switch_w[self.stage2_switch.0],
                switch_l: g.stage2_switch_l[self.stage2_switch.1],
                dummy_w: g.dummy_w[self.dummy.0],
                dummy_l: g.dummy_l[self.dummy.1],
                c2_ff: g.c2_ff[self.c2],
                load_ff: settings.fixed.load_ff,
            },
            bias: Bias {
                ibias_na: settings.fixed.ibias_na,
                mirror_ratio: g.mirror_ratio[self.ratio],
                reference_scale: g.reference_scale[self.scale],
            },
        }
    }
}

/// Supply current of the array and its bias, uA: the master mirror's reference, eight
/// signal followers and eight reference followers at 1/n of their current.
pub fn supply_ua(ibias_na: f64, mirror_ratio: f64, scale: u32) -> f64 {
    let follower_na = ibias_na * mirror_ratio;
    (ibias_na + CHANNELS * follower_na * (1.0 + 1.0 / f64::from(scale))) * 1e-3
}

// Figures of the parts

/// The stage-1 cell at one corner.
#[derive(Clone, Debug)]
struct Stage1Part {
    ron_c_ns: f64,
    /// With Ron made worse by its margin, and as the equations give it
    acquisition_mv: f64,
    acquisition_plain_mv: f64,
    /// Hold steps at 1.25, 1.65 and 2.05 V, mV.
    steps_mv: [f64; 3],
    droop_mv: f64,
    ktc_uv: f64,
}

impl Stage1Part {
    fn differential(&self) -> (f64, f64) {
        (self.steps_mv[0] - self.steps_mv[1], self.steps_mv[2] - self.steps_mv[1])
    }

    fn bow_mv(&self) -> f64 {
        self.steps_mv[1] - (self.steps_mv[0] + self.steps_mv[2]) / 2.0
    }
}

/// The stage-2 node at one corner.
#[derive(Clone, Debug)]
struct Stage2Part {
    droop_mv: f64,
    ktc_uv: f64,
    /// The switch, whose Ron at the follower's output level enters the noise
    switch: DeviceFigures,
    /// The simulated differential steps with the dummy over the measured C2 and load,
    /// scaled to this C2, for each scale of REFERENCE_SCALES.
    differential: Vec<(u32, (f64, f64))>,
    bow_mv: f64,
}

impl Stage2Part {
    fn differential_at(&self, n: u32) -> Result<(f64, f64), String> {
        self.differential
            .iter()
            .find(|(scale, _)| *scale == n)
            .map(|(_, pair)| *pair)
            .ok_or_else(|| format!("no stage-2 step at n = {n}"))
    }
}

/// The follower at one corner.
#[derive(Clone, Debug)]
struct FollowerPart {
    current_na: f64,
    settle_ns: f64,
    residue_mv: f64,
    headroom_v: f64,
    /// The signal follower's Vsg and gm, and its and its load's channel noise over that
    /// of a resistor of 1/gm
    vsg_v: f64,
    gm_us: f64,
    noise_factor: f64,
    frames: Vec<(u32, u32)>,
}

fn stage1_part(
    corner: &CornerFigures,
    vsb: &[f64],
    table: (&[f64], &[f64]),
    sizing: &Sizing,
    mim_scale: f64,
    ron_scale: f64,
) -> Result<Stage1Part, String> {
    let s = &sizing.switch;
    let n = corner.device("switch_n", s.nmos_w, s.nmos_l)?;
    let p = corner.device("switch_p", s.pmos_w, s.pmos_l)?;
    let vdd = corner.vdd;
    let c_ff = sizing.hold.c1_ff * mim_scale
        + eq::junction_ff(n, table.0, eq::JUNCTION_BIAS_V)?
        + eq::junction_ff(p, table.0, eq::JUNCTION_BIAS_V)?;
    let ron_c_ns = eq::ron_c(n, p, vsb, vdd, c_ff)?.worst_ns;
    let (low, high) = ACQUISITION_STEP;
    let acquisition_mv = |scale: f64| -> Result<f64, String> {
        let rising = eq::acquisition_error_v(n, p, vsb, vdd, c_ff, (low, high), eq::TRANSFER_NS, scale)?;
        let falling = eq::acquisition_error_v(n, p, vsb, vdd, c_ff, (high, low), eq::TRANSFER_NS, scale)?;
        Ok(rising.max(falling) * 1e3)
    };
    let mut steps_mv = [0.0; 3];
    for (step, vin) in steps_mv.iter_mut().zip(eq::SIGNAL_INPUTS) {
        let (charge_n, overlap_n) = eq::hold_step(n, eq::Channel::N, vsb, vdd, vin, c_ff)?;
        let (charge_p, overlap_p) = eq::hold_step(p, eq::Channel::P, vsb, vdd, vin, c_ff)?;
        *step = (charge_n + overlap_n + charge_p + overlap_p) * 1e3;
    }
    let droop = eq::droop(&[n, p], &[], table, &eq::STAGE1_HOLD, &eq::STAGE1_FAR, c_ff)?;
    Ok(Stage1Part {
        ron_c_ns,
        acquisition_mv: acquisition_mv(ron_scale)?,
        acquisition_plain_mv: acquisition_mv(1.0)?,
        steps_mv,
        droop_mv: droop.worst_mv.abs(),
        ktc_uv: eq::ktc_uv(c_ff, corner.temp),
    })
}

fn stage2_part(
    corner: &CornerFigures,
    table: (&[f64], &[f64]),
    sizing: &Sizing,
    mim_scale: f64,
    accuracy: &Accuracy,
) -> Result<Stage2Part, String> {
    let s = &sizing.stage2;
    let switch = corner.device("stage2_switch", s.switch_w, s.switch_l)?;
    let dummy = corner.device("stage2_dummy", s.dummy_w, s.dummy_l)?;
    let c_ff = s.c2_ff * mim_scale + s.load_ff;
    let droop = eq::droop(&[switch], &[dummy], table, &eq::STAGE2_LEVELS, &eq::STAGE2_LEVELS, c_ff)?;

    // The charges stay those of the simulated switch and dummy, so the step goes as 1/C
    let measured = &accuracy.sizing;
    let scale = (measured.c2_ff * mim_scale + measured.load_ff) / c_ff;
    let mut differential = Vec::new();
    for n in REFERENCE_SCALES {
        let (minus, plus) = accuracy.differential(&corner.name, n)?;
        differential.push((n, (minus * scale, plus * scale)));
    }
    let (minus, plus) = differential[0].1;
    Ok(Stage2Part {
        droop_mv: droop.worst_mv.abs(),
        ktc_uv: eq::ktc_uv(c_ff, corner.temp),
        switch: switch.clone(),
        differential,
        bow_mv: -(minus + plus) / 2.0,
    })
}

fn follower_part(
    corner: &CornerFigures,
    vsb: &[f64],
    sizing: &Sizing,
    settings: &Settings,
    mim_scale: f64,
    current_factor: f64,
) -> Result<FollowerPart, String> {
    let follower = corner.device("follower", sizing.follower.w, sizing.follower.l)?;
    let load = corner.device("load", sizing.load.w, sizing.load.l)?;
    let current_na = sizing.follower_current_na() * current_factor;
    let hold_ff = sizing.stage2.c2_ff * mim_scale + sizing.stage2.load_ff;
    let node_ff = hold_ff + settings.node.wiring_ff + settings.node.follower_ff + settings.node.well_ff;

    let f = eq::follower_figures(follower, vsb, corner.temp, current_na, node_ff)?;
    let linear_v = current_na * 1e-3 / f.gm_us;
    let residue_v = eq::gap_after(
        eq::FOLLOWER_STEP_V,
        f.slew_v_per_us,
        linear_v,
        f.tau_ns,
        eq::TRANSFER_NS,
    );

    // The load's saturation voltage, its overdrive or four thermal voltages in weak inversion
    let l = eq::follower_figures(load, vsb, corner.temp, current_na, node_ff)?;
    let vt_load = eq::threshold(load, vsb, 0.0)?;
    let saturation_v = (l.vsg_v - vt_load).max(0.0) + 4.0 * thermal_voltage(corner.temp);
    let headroom_v = corner.vdd - (SPAN_TOP_V + f.vsg_v) - saturation_v;

    let slow = eq::Follower {
        current_na: current_na / settings.margin.startup,
        ..f.clone()
    };
    let startup = eq::startup(&slow, eq::REFERENCE_V + f.vsg_v, hold_ff)?;
    Ok(FollowerPart {
        current_na,
        settle_ns: f.settle_ns,
        residue_mv: residue_v * 1e3,
        headroom_v,
        vsg_v: f.vsg_v,
        gm_us: f.gm_us,
        noise_factor: eq::follower_noise_factor(settings.noise.gamma, follower, load, f.gm_us, l.gm_us),
        frames: startup.scales.iter().map(|s| (s.n, s.frames)).collect(),
    })
}

// Rules

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize)]
#[serde(rename_all = "snake_case")]
pub enum Rule {
    Acquisition,
    Pedestal,
    Droop,
    Inl,
    Rise,
    Headroom,
    Startup,
    Supply,
}

pub const RULES: [Rule; 8] = [
    Rule::Acquisition,
    Rule::Pedestal,
    Rule::Droop,
    Rule::Inl,
    Rule::Rise,
    Rule::Headroom,
    Rule::Startup,
    Rule::Supply,
];

impl Rule {
    pub fn name(self) -> &'static str {
        match self {
            Rule::Acquisition => "acquisition",
            Rule::Pedestal => "pedestal",
            Rule::Droop => "droop",
            Rule::Inl => "inl",
            Rule::Rise => "full-span rise",
            Rule::Headroom => "load headroom",
            Rule::Startup => "start-up",
            Rule::Supply => "supply current",
        }
    }

    pub fn unit(self) -> &'static str {
        match self {
            Rule::Acquisition | Rule::Pedestal | Rule::Droop | Rule::Inl => "mV",
            Rule::Rise => "ns",
            Rule::Headroom => "V",
            Rule::Startup => "frames",
            Rule::Supply => "uA",
        }
    }
}

/// One rule at one corner: the figure after its margin and the limit it is held to.
/// Headroom must stay above its limit, every other figure below.
#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct Judged {
    pub figure: f64,
    pub limit: f64,
}

impl Judged {
    /// How much of the limit is used; at most 1 passes.
    pub fn used(&self, rule: Rule) -> f64 {
        if rule == Rule::Headroom {
            if self.figure <= 0.0 {
                return f64::INFINITY;
            }
            return self.limit / self.figure;
        }
        self.figure / self.limit
    }
}

/// Every rule of a candidate at one corner, and the figures printed beside them.
#[derive(Clone, Debug, Serialize)]
pub struct CornerJudgement {
    pub corner: String,
    pub rules: BTreeMap<Rule, Judged>,
    pub paper_period_ns: f64,
    /// Differential output noise of one channel after its margin, uV
    pub noise_uv: f64,
    pub noise_parts: NoiseParts,
    pub follower_current_na: f64,
    pub startup_frames: u32,
    /// Figures without margins, for the comparison with simulation
    pub acquisition_error_mv: f64,
    pub pedestal_minus_mv: f64,
    pub pedestal_plus_mv: f64,
    pub rise_residue_mv: f64,
    pub settle_ns: f64,
}

/// The sampled noise of one channel without margin, uV: each cell's single-ended part and
/// the differential total, in which the four add in power.
#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct NoiseParts {
    pub stage1_signal_uv: f64,
    pub stage1_reference_uv: f64,
    pub stage2_signal_uv: f64,
    pub stage2_reference_uv: f64,
    pub total_uv: f64,
}

impl NoiseParts {
    fn new(
        stage1_signal_uv: f64,
        stage1_reference_uv: f64,
        stage2_signal_uv: f64,
        stage2_reference_uv: f64,
    ) -> NoiseParts {
        let total_uv = [
            stage1_signal_uv,
            stage1_reference_uv,
            stage2_signal_uv,
            stage2_reference_uv,
        ]
        .iter()
        .map(|part| part * part)
        .sum::<f64>()
        .sqrt();
        NoiseParts {
            stage1_signal_uv,
            stage1_reference_uv,
            stage2_signal_uv,
            stage2_reference_uv,
            total_uv,
        }
    }
}

/// Everything the sizer needs at one corner.
struct CornerInputs<'a> {
    figures: &'a CornerFigures,
    mim_scale: f64,
    current_factor: f64,
}

struct Parts {
    stage1: HashMap<(usize, usize, usize, usize, usize), Stage1Part>,
    stage2: HashMap<(usize, usize, usize, usize, usize), Stage2Part>,
    follower: HashMap<(usize, usize, usize, usize, usize, usize), FollowerPart>,
}

pub(crate) struct Sizer<'a> {
    pub(crate) settings: &'a Settings,
    pub(crate) limits: &'a Limits,
    devices: &'a Devices,
    accuracy: &'a Accuracy,
    corners: Vec<CornerInputs<'a>>,
    parts: Vec<Parts>,
}

impl<'a> Sizer<'a> {
    pub(crate) fn new(
        settings: &'a Settings,
        limits: &'a Limits,
        devices: &'a Devices,
        accuracy: &'a Accuracy,
        corner_names: &[String],
        nominal_mim: f64,
    ) -> Result<Sizer<'a>, String> {
        check_margins(settings, accuracy)?;
        let measured = &accuracy.sizing;
        let g = &settings.grid;
        let same = |values: &[f64], v: f64| values.iter().all(|x| (x - v).abs() < 1e-9);
        let stage2_as_measured = same(&g.stage2_switch_w, measured.stage2_switch_w)
            && same(&g.stage2_switch_l, measured.stage2_switch_l)
            && same(&g.dummy_w, measured.dummy_w)
            && same(&g.dummy_l, measured.dummy_l)
            && (settings.fixed.load_ff - measured.load_ff).abs() < 1e-9;
        if !stage2_as_measured {
            return Err(format!(
                "the stage-2 steps of the accuracy file were simulated with a {}/{} um switch, a {}/{} um dummy \
                 and {} fF of load; a grid that varies them needs those steps simulated at each size",
                measured.stage2_switch_w,
                measured.stage2_switch_l,
                measured.dummy_w,
                measured.dummy_l,
                measured.load_ff
            ));
        }
        if let Some(n) = g.reference_scale.iter().find(|n| !REFERENCE_SCALES.contains(n)) {
            return Err(format!(
                "grid.reference_scale holds n = {n}, but the stage-2 steps are simulated at n = {REFERENCE_SCALES:?} only"
            ));
        }

        let mut corners = Vec::new();
        for name in corner_names {
            let figures = devices.corner(name)?;
            corners.push(CornerInputs {
                figures,
                mim_scale: figures.mim_ff_per_um2 / nominal_mim,
                current_factor: accuracy.current_factor(name)?,
            });
        }
        let mut sizer = Sizer {
            settings,
            limits,
            devices,
            accuracy,
            corners,
            parts: Vec::new(),
        };
        sizer.parts = (0..sizer.corners.len())
            .map(|index| sizer.work_out_parts(index))
            .collect::<Result<_, _>>()?;
        Ok(sizer)
    }

    /// The figures of every combination of each part's own knobs at one corner.
    fn work_out_parts(&self, index: usize) -> Result<Parts, String> {
        let c = &self.corners[index];
        let vsb = &self.devices.vsb;
        let table = (self.devices.hold.as_slice(), self.devices.far.as_slice());
        let g = &self.settings.grid;
        let mut parts = Parts {
            stage1: HashMap::new(),
            stage2: HashMap::new(),
            follower: HashMap::new(),
        };

        for nw in 0..g.nmos_w.len() {
            for nl in 0..g.nmos_l.len() {
                for pw in 0..g.pmos_w.len() {
                    for pl in 0..g.pmos_l.len() {
                        for c1 in 0..g.c1_ff.len() {
                            let candidate = Candidate {
                                nmos: (nw, nl),
                                pmos: (pw, pl),
                                c1,
                                ..BASE
                            };
                            let sizing = candidate.sizing(self.settings);
                            let part =
                                stage1_part(c.figures, vsb, table, &sizing, c.mim_scale, self.settings.margin.ron_c)?;
                            parts.stage1.insert((nw, nl, pw, pl, c1), part);
                        }
                    }
                }
            }
        }
        for sw in 0..g.stage2_switch_w.len() {
            for sl in 0..g.stage2_switch_l.len() {
                for dw in 0..g.dummy_w.len() {
                    for dl in 0..g.dummy_l.len() {
                        for c2 in 0..g.c2_ff.len() {
                            let candidate = Candidate {
                                stage2_switch: (sw, sl),
                                dummy: (dw, dl),
                                c2,
                                ..BASE
                            };
                            let sizing = candidate.sizing(self.settings);
                            let part = stage2_part(c.figures, table, &sizing, c.mim_scale, self.accuracy)?;
                            parts.stage2.insert((sw, sl, dw, dl, c2), part);
                        }
                    }
                }
            }
        }
        for fw in 0..g.follower_w.len() {
            for fl in 0..g.follower_l.len() {
                for lw in 0..g.load_w.len() {
                    for ll in 0..g.load_l.len() {
                        for ratio in 0..g.mirror_ratio.len() {
                            for c2 in 0..g.c2_ff.len() {
                                let candidate = Candidate {
                                    follower: (fw, fl),
                                    load: (lw, ll),
                                    ratio,
                                    c2,
                                    ..BASE
                                };
                                let sizing = candidate.sizing(self.settings);
                                let part = follower_part(
                                    c.figures,
                                    vsb,
                                    &sizing,
                                    self.settings,
                                    c.mim_scale,
                                    c.current_factor,
                                )?;
                                parts.follower.insert((fw, fl, lw, ll, ratio, c2), part);
                            }
                        }
                    }
                }
            }
        }
        Ok(parts)
    }

    pub(crate) fn judge(&self, candidate: &Candidate) -> Result<Vec<CornerJudgement>, String> {
        let settings = self.settings;
        let m = &settings.margin;
        let limits = self.limits;
        let n = settings.grid.reference_scale[candidate.scale];
        let supply = supply_ua(settings.fixed.ibias_na, settings.grid.mirror_ratio[candidate.ratio], n);
        let k = candidate;
        let stage1_key = (k.nmos.0, k.nmos.1, k.pmos.0, k.pmos.1, k.c1);
        let stage2_key = (k.stage2_switch.0, k.stage2_switch.1, k.dummy.0, k.dummy.1, k.c2);
        let follower_key = (k.follower.0, k.follower.1, k.load.0, k.load.1, k.ratio, k.c2);

        let mut judged = Vec::new();
        for (c, parts) in self.corners.iter().zip(&self.parts) {
            let s1 = &parts.stage1[&stage1_key];
            let s2 = &parts.stage2[&stage2_key];
            let f = &parts.follower[&follower_key];

            let (d1_minus, d1_plus) = s1.differential();
            let (d2_minus, d2_plus) = s2.differential_at(n)?;
            let pedestal = (m.pedestal_stage1 * d1_minus.abs() + m.stage2_step * d2_minus.abs())
                .max(m.pedestal_stage1 * d1_plus.abs() + m.stage2_step * d2_plus.abs());
            let inl =
                m.pedestal_stage1 * s1.bow_mv().abs() + m.stage2_step * s2.bow_mv.abs() + settings.inl.follower_mv;
            let droop = m.droop * s1.droop_mv.max(s2.droop_mv);
            let frames = f
                .frames
                .iter()
                .find(|(scale, _)| *scale == n)
                .map(|(_, frames)| *frames)
                .ok_or_else(|| format!("no start-up at n = {n}"))?;

            // Both stage-2 sides see the switch's Ron at the follower's output level
            let switch_kohm =
                1e3 / eq::pmos_switch_us(&s2.switch, &self.devices.vsb, c.figures.vdd, eq::REFERENCE_V + f.vsg_v)?;
            let stage2 = |scale: u32| {
                let gm_ron = f.gm_us / f64::from(scale) * switch_kohm * 1e-3;
                eq::stage2_noise_uv(s2.ktc_uv, f.noise_factor, gm_ron)
            };
            let noise = NoiseParts::new(s1.ktc_uv, s1.ktc_uv, stage2(1), stage2(n));

            let mut rules = BTreeMap::new();
            let mut put = |rule: Rule, figure: f64, limit: f64| {
                rules.insert(rule, Judged { figure, limit });
            };
            put(Rule::Acquisition, s1.acquisition_mv, limits.acquisition_mv);
            put(Rule::Pedestal, pedestal, limits.pedestal_mv);
            put(Rule::Droop, droop, limits.droop_mv - settings.droop.feedthrough_mv);
            put(Rule::Inl, inl, limits.inl_mv);
            put(Rule::Rise, m.follower_settle * f.settle_ns, eq::TRANSFER_NS);
            put(Rule::Headroom, f.headroom_v, settings.headroom.load_v);
            put(
                Rule::Startup,
                f64::from(frames),
                f64::from(settings.startup.frame_limit),
            );
            put(Rule::Supply, supply, limits.supply_ua);

            judged.push(CornerJudgement {
                corner: c.figures.name.clone(),
                rules,
                paper_period_ns: eq::PAPER_CLOCK_FACTOR * s1.ron_c_ns,
                noise_uv: m.noise * noise.total_uv,
                noise_parts: noise,
                follower_current_na: f.current_na,
                startup_frames: frames,
                acquisition_error_mv: s1.acquisition_plain_mv,
                pedestal_minus_mv: d1_minus + d2_minus,
                pedestal_plus_mv: d1_plus + d2_plus,
                rise_residue_mv: f.residue_mv,
                settle_ns: f.settle_ns,
            });
        }
        Ok(judged)
    }

    /// The column floorplan drawn at the candidate's sizes, and the area of one channel:
    /// its column with the strap row, and its share of the bias tap and the end cell. A
    /// candidate that the floorplan cannot draw is refused with the drawer's reason.
    pub(crate) fn area_um2(&self, kit: &Kit, sizing: &Sizing) -> Result<f64, String> {
        let channels = CHANNELS as usize;
        let (_, plan) =
            column::build(kit, sizing, channels).map_err(|e| format!("the column at the candidate's sizes: {e}"))?;
        let ends = (plan.bias_width + plan.end_width) as f64 / CHANNELS;
        Ok((plan.frame.width as f64 + ends) * plan.height as f64 * 1e-6)
    }
}

/// The first candidate of the grid, which the parts fill in with their own knobs.
pub(crate) const BASE: Candidate = Candidate {
    nmos: (0, 0),
    pmos: (0, 0),
    c1: 0,
    stage2_switch: (0, 0),
    dummy: (0, 0),
    c2: 0,
    follower: (0, 0),
    load: (0, 0),
    ratio: 0,
    scale: 0,
};

/// A judged candidate: its supply current, the largest share of any rule's limit it uses
/// at any corner, and that rule.
#[derive(Clone, Debug)]
pub struct Verdict {
    pub candidate: Candidate,
    pub index: usize,
    pub supply_ua: f64,
    pub feasible: bool,
    pub failed: Vec<Rule>,
}

/// The worst corner of each rule: the corner whose figure uses most of its limit, the
/// first of equals.
pub fn worst_corners(judged: &[CornerJudgement]) -> BTreeMap<Rule, usize> {
    let mut worst = BTreeMap::new();
    for rule in RULES {
        if let Some(index) = eq::greatest(judged, |j| j.rules[&rule].used(rule)) {
            worst.insert(rule, index);
        }
    }
    worst
}

/// The outcome of a search.
pub struct Search {
    pub chosen: Verdict,
    pub judged: Vec<CornerJudgement>,
    pub area_um2: f64,
    pub runners_up: Vec<(Verdict, f64)>,
    pub evaluated: usize,
    pub feasible: usize,
    pub met_by: BTreeMap<Rule, usize>,
    pub noise_least_ua: Vec<(String, Option<f64>)>,
    pub undrawn: usize,
    pub seconds: f64,
}

/// The ordering of feasible candidates: least supply current, then a candidate within
/// the area row before one above it, then the larger C1, then the smaller area, then
/// the earlier place in the grid.
fn order_key(verdict: &Verdict, area_um2: f64, area_limit: f64, c1_ff: f64) -> (f64, bool, f64, f64, usize) {
    (
        verdict.supply_ua,
        area_um2 > area_limit,
        -c1_ff,
        area_um2,
        verdict.index,
    )
}

fn compare_keys(a: &(f64, bool, f64, f64, usize), b: &(f64, bool, f64, f64, usize)) -> std::cmp::Ordering {
    a.0.total_cmp(&b.0)
        .then(a.1.cmp(&b.1))
        .then(a.2.total_cmp(&b.2))
        .then(a.3.total_cmp(&b.3))
        .then(a.4.cmp(&b.4))
}

fn search(sizer: &Sizer, kit: &Kit) -> Result<Search, String> {
    let started = Instant::now();
    let settings = sizer.settings;
    let all = candidates(settings);
    let mut verdicts = Vec::new();
    let mut met_by: BTreeMap<Rule, usize> = RULES.iter().map(|rule| (*rule, 0)).collect();
    let mut noise_least: Vec<Option<f64>> = vec![None; sizer.corners.len()];

    for (index, candidate) in all.iter().enumerate() {
        let sizing = candidate.sizing(settings);
        sizing
            .check(kit)
            .map_err(|e| format!("the grid holds a sizing the kit cannot draw: {e}"))?;
        let judged = sizer.judge(candidate)?;
        let mut failed = Vec::new();
        for rule in RULES {
            if judged.iter().all(|j| j.rules[&rule].used(rule) <= 1.0) {
                *met_by.get_mut(&rule).unwrap() += 1;
            } else {
                failed.push(rule);
            }
        }
        let supply = judged[0].rules[&Rule::Supply].figure;
        let feasible = failed.is_empty();
        if feasible {
            for (least, j) in noise_least.iter_mut().zip(&judged) {
                if j.noise_uv <= sizer.limits.noise_uv && least.is_none_or(|l| supply < l) {
                    *least = Some(supply);
                }
            }
        }
        verdicts.push(Verdict {
            candidate: *candidate,
            index,
            supply_ua: supply,
            feasible,
            failed,
        });
    }

    let feasible: Vec<&Verdict> = verdicts.iter().filter(|v| v.feasible).collect();
    if feasible.is_empty() {
        let never: Vec<&str> = met_by
            .iter()
            .filter(|(_, count)| **count == 0)
            .map(|(rule, _)| rule.name())
            .collect();
        let counts: Vec<String> = met_by
            .iter()
            .map(|(rule, count)| format!("{} {count}", rule.name()))
            .collect();
        let cause = if never.is_empty() {
            "every rule is met by some candidate, but no candidate meets them all".to_string()
        } else {
            format!("no candidate meets the {} rule", never.join(" or the "))
        };
        return Err(format!(
            "no candidate of the grid meets every rule at every corner: {cause} (candidates meeting each rule, of {}: {})",
            all.len(),
            counts.join(", ")
        ));
    }

    // Order the feasible candidates, drawing each distinct column once. A column the
    // layout generator cannot draw is never chosen.
    let area_limit = sizer.limits.area_um2 / CHANNELS;
    let mut areas: HashMap<String, Result<f64, String>> = HashMap::new();
    let mut keyed = Vec::new();
    let mut undrawn = Vec::new();
    for verdict in feasible.iter().copied() {
        let sizing = verdict.candidate.sizing(settings);
        let key = format!("{sizing:?}");
        let area = areas.entry(key).or_insert_with(|| sizer.area_um2(kit, &sizing)).clone();
        match area {
            Ok(area) => keyed.push((order_key(verdict, area, area_limit, sizing.hold.c1_ff), verdict, area)),
            Err(reason) => undrawn.push(reason),
        }
    }
    if keyed.is_empty() {
        return Err(format!(
            "{} candidates meet every rule, but the layout generator draws none of them: {}",
            feasible.len(),
            undrawn.first().map_or("", String::as_str)
        ));
    }
    keyed.sort_by(|a, b| compare_keys(&a.0, &b.0));

    let (_, chosen, area_um2) = keyed[0];
    let judged = sizer.judge(&chosen.candidate)?;
    let runners_up = keyed
        .iter()
        .skip(1)
        .take(RUNNERS_UP)
        .map(|(_, verdict, area)| ((*verdict).clone(), *area))
        .collect();
    let noise_least_ua = sizer
        .corners
        .iter()
        .zip(noise_least)
        .map(|(c, least)| (c.figures.name.clone(), least))
        .collect();
    Ok(Search {
        chosen: chosen.clone(),
        judged,
        area_um2,
        runners_up,
        evaluated: all.len(),
        feasible: feasible.len(),
        met_by,
        noise_least_ua,
        undrawn: undrawn.len(),
        seconds: started.elapsed().as_secs_f64(),
    })
}

// Output

/// The chosen sizing as data/sizing.toml holds it.
pub fn sizing_text(sizing: &Sizing, sources: &str) -> String {
    let s = sizing;
    format!(
        "# Generated by `slate size` from {sources}. Do not edit; run `slate size`.\n\
         # Read by `slate netlist` and `slate layout`. Lengths in um.\n\n\
         [switch]\nnmos_w = {}\nnmos_l = {}\npmos_w = {}\npmos_l = {}\n\n\
         [hold]\nc1_ff = {}\n\n\
         [follower]\nw = {}\nl = {}\n\n\
         [load]\nw = {}\nl = {}\n\n\
         # Stage 2 is a lone PMOS switch onto C2 with its compensation dummy, loaded by the decoder's gate.\n\
         [stage2]\nswitch_w = {}\nswitch_l = {}\ndummy_w = {}\ndummy_l = {}\nc2_ff = {}\nload_ff = {}\n\n\
         # Master mirror reference, the ratio that sets each follower's current, and the\n\
         # scale n of the reference followers.\n\
         [bias]\nibias_na = {}\nmirror_ratio = {}\nreference_scale = {}\n",
        float(s.switch.nmos_w),
        float(s.switch.nmos_l),
        float(s.switch.pmos_w),
        float(s.switch.pmos_l),
        float(s.hold.c1_ff),
        float(s.follower.w),
        float(s.follower.l),
        float(s.load.w),
        float(s.load.l),
        float(s.stage2.switch_w),
        float(s.stage2.switch_l),
        float(s.stage2.dummy_w),
        float(s.stage2.dummy_l),
        float(s.stage2.c2_ff),
        float(s.stage2.load_ff),
        float(s.bias.ibias_na),
        float(s.bias.mirror_ratio),
        s.bias.reference_scale,
    )
}

/// A TOML float that reads back as the same number.
fn float(value: f64) -> String {
    let text = format!("{value}");
    if text.contains('.') || text.contains('e') {
        text
    } else {
        format!("{text}.0")
    }
}

#[derive(Serialize)]
struct Evaluation<'a> {
    sizing: String,
    reference_scale: u32,
    supply_ua: f64,
    supply_tripled_ua: f64,
    channel_supply_ua: f64,
    area_um2: f64,
    corners: &'a [CornerJudgement],
}

impl<'a> Evaluation<'a> {
    fn new(path: &Path, sizing: &Sizing, area_um2: f64, corners: &'a [CornerJudgement]) -> Evaluation<'a> {
        Evaluation {
            sizing: path.display().to_string(),
            reference_scale: sizing.bias.reference_scale,
            supply_ua: supply_ua(
                sizing.bias.ibias_na,
                sizing.bias.mirror_ratio,
                sizing.bias.reference_scale,
            ),
            supply_tripled_ua: tripled_ua(sizing),
            channel_supply_ua: channel_supply_ua(sizing),
            area_um2,
            corners,
        }
    }

    fn json(&self) -> Result<String, String> {
        serde_json::to_string(self).map_err(|e| format!("cannot write JSON: {e}"))
    }
}

fn tripled_ua(sizing: &Sizing) -> f64 {
    supply_ua(
        sizing.bias.ibias_na,
        3.0 * sizing.bias.mirror_ratio,
        sizing.bias.reference_scale,
    )
}

fn channel_supply_ua(sizing: &Sizing) -> f64 {
    sizing.follower_current_na() * (1.0 + 1.0 / f64::from(sizing.bias.reference_scale)) * 1e-3
}

pub fn run(kit_name: &str, options: &Options) -> Result<(), String> {
    let kit = Kit::from_env(kit_name).map_err(|e| e.to_string())?;
    let settings = Settings::read(&options.settings)?;
    let limits = Limits::read(&options.limits)?;
    let corner_names: Vec<String> = corners::read(&options.limits)?.into_iter().map(|c| c.name).collect();
    let devices = read_devices(&options.devices, &kit.name)?;
    let accuracy = Accuracy::read(&options.accuracy)?;
    // The split fractions enter the equations' stage-2 terms; read them so that a missing
    // or garbled file stops the sizer as it stops `slate equations`.
    SplitFile::read(&options.split)?;
    let wide = study::study_settings(&settings);
    if wide.is_none() && (options.study_curve.is_some() || options.study_sizing.is_some()) {
        return Err(format!(
            "{} holds no [study], so there is no noise study to write",
            options.settings.display()
        ));
    }
    let new_sizer = |settings| {
        Sizer::new(
            settings,
            &limits,
            &devices,
            &accuracy,
            &corner_names,
            kit.mim_ff_per_um2,
        )
    };

    if let Some(path) = &options.evaluate {
        let sizing = Sizing::read(path, &kit).map_err(|e| e.to_string())?;
        // A sizing off the grid but on the noise study's grid is judged on the study's
        let settings = match (&wide, candidate_of(&settings, &sizing)) {
            (Some(wide), Err(_)) => wide,
            _ => &settings,
        };
        let sizer = new_sizer(settings)?;
        let judged = sizer.judge(&candidate_of(settings, &sizing)?)?;
        let area = sizer.area_um2(&kit, &sizing)?;
        if options.json {
            println!("{}", Evaluation::new(path, &sizing, area, &judged).json()?);
        } else {
            print!("{}", judged_table(&judged));
        }
        return Ok(());
    }

    let sizer = new_sizer(&settings)?;
    let found = search(&sizer, &kit)?;
    let sizing = found.chosen.candidate.sizing(&settings);
    let sources = format!(
        "{}, {}, {}, {} and the limits of {}",
        options.settings.display(),
        options.devices.display(),
        options.accuracy.display(),
        options.split.display(),
        options.limits.display()
    );
    let mut report = report(&found, &sizing, &settings, &limits);
    let mut rst = options
        .report
        .as_ref()
        .map(|_| report_rst(&found, &sizing, &settings, &limits));

    let mut study_files = Vec::new();
    if let Some(wide) = &wide {
        let found = study::run(&new_sizer(wide)?, &kit)?;
        report.push('\n');
        report.push_str(&study::report(&found, &limits));
        if let Some(text) = rst.as_mut() {
            text.push('\n');
            text.push_str(&study::report_rst(&found, &settings, &limits, &sources));
        }
        if let Some(path) = &options.study_curve {
            study_files.push((path.clone(), study::curve_text(&found, &limits, &sources)));
        }
        if let (Some(path), Some(text)) = (&options.study_sizing, study::sizing_file(&found, &sources)) {
            study_files.push((path.clone(), text));
        }
    }

    // Everything is made before the first file is written.
    write_atomic(&options.out, sizing_text(&sizing, &sources).as_bytes())?;
    if let (Some(path), Some(text)) = (&options.report, rst) {
        write_atomic(path, text.as_bytes())?;
    }
    for (path, text) in &study_files {
        write_atomic(path, text.as_bytes())?;
    }
    if options.json {
        println!(
            "{}",
            Evaluation::new(&options.out, &sizing, found.area_um2, &found.judged).json()?
        );
    } else {
        print!("{report}");
        println!("wrote {}", options.out.display());
        for (path, _) in &study_files {
            println!("wrote {}", path.display());
        }
    }
    Ok(())
}

/// The candidate of the grid that holds a sizing's sizes.
pub fn candidate_of(settings: &Settings, sizing: &Sizing) -> Result<Candidate, String> {
    let g = &settings.grid;
    let at = |values: &[f64], v: f64, knob: &str| {
        values
            .iter()
            .position(|x| (x - v).abs() < 1e-9)
            .ok_or_else(|| format!("{knob} = {v} is not on the grid of the sizer settings"))
    };
    let s = sizing;
    if (s.stage2.load_ff - settings.fixed.load_ff).abs() > 1e-9
        || (s.bias.ibias_na - settings.fixed.ibias_na).abs() > 1e-9
    {
        return Err("the sizing's load_ff or ibias_na differs from the settings' fixed values".to_string());
    }
    let candidate = Candidate {
        nmos: (
            at(&g.nmos_w, s.switch.nmos_w, "switch.nmos_w")?,
            at(&g.nmos_l, s.switch.nmos_l, "switch.nmos_l")?,
        ),
        pmos: (
            at(&g.pmos_w, s.switch.pmos_w, "switch.pmos_w")?,
            at(&g.pmos_l, s.switch.pmos_l, "switch.pmos_l")?,
        ),
        c1: at(&g.c1_ff, s.hold.c1_ff, "hold.c1_ff")?,
        stage2_switch: (
            at(&g.stage2_switch_w, s.stage2.switch_w, "stage2.switch_w")?,
            at(&g.stage2_switch_l, s.stage2.switch_l, "stage2.switch_l")?,
        ),
        dummy: (
            at(&g.dummy_w, s.stage2.dummy_w, "stage2.dummy_w")?,
            at(&g.dummy_l, s.stage2.dummy_l, "stage2.dummy_l")?,
        ),
        c2: at(&g.c2_ff, s.stage2.c2_ff, "stage2.c2_ff")?,
        follower: (
            at(&g.follower_w, s.follower.w, "follower.w")?,
            at(&g.follower_l, s.follower.l, "follower.l")?,
        ),
        load: (at(&g.load_w, s.load.w, "load.w")?, at(&g.load_l, s.load.l, "load.l")?),
        ratio: at(&g.mirror_ratio, s.bias.mirror_ratio, "bias.mirror_ratio")?,
        scale: g
            .reference_scale
            .iter()
            .position(|n| *n == s.bias.reference_scale)
            .ok_or_else(|| format!("bias.reference_scale = {} is not on the grid", s.bias.reference_scale))?,
    };
    Ok(candidate)
}

fn judged_table(judged: &[CornerJudgement]) -> String {
    let mut out = String::new();
    let _ = write!(out, "  {:<16}", "rule");
    for j in judged {
        let _ = write!(out, " {:>9}", j.corner);
    }
    let _ = writeln!(out, " {:>9}", "limit");
    for rule in RULES {
        let _ = write!(out, "  {:<16}", format!("{} {}", rule.name(), rule.unit()));
        for j in judged {
            let _ = write!(out, " {:>9.4}", j.rules[&rule].figure);
        }
        let _ = writeln!(out, " {:>9.4}", judged[0].rules[&rule].limit);
    }
    out
}

fn sizes_rows(sizing: &Sizing) -> Vec<(&'static str, String)> {
    let s = sizing;
    vec![
        ("switch NMOS W/L", format!("{}/{} um", s.switch.nmos_w, s.switch.nmos_l)),
        ("switch PMOS W/L", format!("{}/{} um", s.switch.pmos_w, s.switch.pmos_l)),
        ("C1", format!("{} fF", s.hold.c1_ff)),
        ("follower W/L", format!("{}/{} um", s.follower.w, s.follower.l)),
        ("load W/L", format!("{}/{} um", s.load.w, s.load.l)),
        (
            "stage-2 switch W/L",
            format!("{}/{} um", s.stage2.switch_w, s.stage2.switch_l),
        ),
        (
            "stage-2 dummy W/L",
            format!("{}/{} um", s.stage2.dummy_w, s.stage2.dummy_l),
        ),
        ("C2", format!("{} fF", s.stage2.c2_ff)),
        ("mirror ratio", format!("{}", s.bias.mirror_ratio)),
        ("follower current", format!("{} nA", s.follower_current_na())),
        ("reference scale n", format!("{}", s.bias.reference_scale)),
    ]
}

/// Rows of the rules table: rule, worst corner, figure, limit, share of the limit used.
fn rule_rows(found: &Search) -> Vec<(Rule, String, f64, f64, f64)> {
    let worst = worst_corners(&found.judged);
    RULES
        .iter()
        .map(|rule| {
            let j = &found.judged[worst[rule]];
            let judged = j.rules[rule];
            (*rule, j.corner.clone(), judged.figure, judged.limit, judged.used(*rule))
        })
        .collect()
}

fn binding(found: &Search) -> Rule {
    let rows = rule_rows(found);
    let index = eq::greatest(&rows, |row| row.4).unwrap_or(0);
    rows[index].0
}

fn describe(verdict: &Verdict, area: f64, settings: &Settings) -> String {
    let s = verdict.candidate.sizing(settings);
    let area = if area.is_finite() {
        format!("{area:.0} um2")
    } else {
        "area not drawn".to_string()
    };
    format!(
        "{:.3} uA: switches {}/{} and {}/{} um, C1 {} fF, C2 {} fF, follower {}/{} um, ratio {}, n = {}, {area}",
        verdict.supply_ua,
        s.switch.nmos_w,
        s.switch.nmos_l,
        s.switch.pmos_w,
        s.switch.pmos_l,
        s.hold.c1_ff,
        s.stage2.c2_ff,
        s.follower.w,
        s.follower.l,
        s.bias.mirror_ratio,
        s.bias.reference_scale
    )
}

fn report(found: &Search, sizing: &Sizing, settings: &Settings, limits: &Limits) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "Least-current sizing, {} candidates at {} corners, {} meeting every rule, {} of those not drawn, in {:.1} s",
        found.evaluated,
        found.judged.len(),
        found.feasible,
        found.undrawn,
        found.seconds
    );
    let _ = writeln!(out);
    for (name, value) in sizes_rows(sizing) {
        let _ = writeln!(out, "  {name:<20} {value}");
    }
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        "  {:<16} {:<8} {:>10} {:>10} {:>8}",
        "rule", "worst at", "figure", "limit", "used"
    );
    for (rule, corner, figure, limit, used) in rule_rows(found) {
        let _ = writeln!(
            out,
            "  {:<16} {:<8} {:>10.4} {:>10.4} {:>7.1}%  {}",
            rule.name(),
            corner,
            figure,
            limit,
            used * 100.0,
            rule.unit()
        );
    }
    let _ = writeln!(out, "  binding rule: {}", binding(found).name());
    let _ = writeln!(out);
    let _ = writeln!(out, "Per corner, after margins");
    out.push_str(&judged_table(&found.judged));
    let _ = writeln!(out);
    let paper = found.judged.iter().map(|j| j.paper_period_ns).fold(0.0, f64::max);
    let _ = writeln!(
        out,
        "Paper's clock rule 20 Ron·C for this cell: {paper:.2} ns at worst, against the 400 ns select"
    );
    let _ = writeln!(out, "Start-up frames at n = {}:", sizing.bias.reference_scale);
    for j in &found.judged {
        let _ = writeln!(out, "  {:<8} {}", j.corner, j.startup_frames);
    }
    let _ = writeln!(out);
    let _ = writeln!(out, "Next candidates in order");
    for (verdict, area) in &found.runners_up {
        let _ = writeln!(out, "  {}", describe(verdict, *area, settings));
    }
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        "Noise (stretch row {} uVrms), and the least current of a feasible candidate meeting it",
        limits.noise_uv
    );
    for (j, (_, least)) in found.judged.iter().zip(&found.noise_least_ua) {
        let least = least.map_or("none on the grid".to_string(), |l| format!("{l:.3} uA"));
        let _ = writeln!(out, "  {:<8} {:>7.1} uV   {least}", j.corner, j.noise_uv);
    }
    let _ = writeln!(
        out,
        "Area per channel {:.0} um2 (stretch row {:.0} um2)",
        found.area_um2,
        limits.area_um2 / CHANNELS
    );
    let tripled = tripled_ua(sizing);
    let verdict = if tripled > limits.supply_ua {
        "caught by the supply row"
    } else {
        "NOT caught by the supply row"
    };
    let _ = writeln!(
        out,
        "Supply with the master mirror's ratio tripled: {tripled:.3} uA against {} uA, {verdict}",
        limits.supply_ua
    );
    out
}

fn report_rst(found: &Search, sizing: &Sizing, settings: &Settings, limits: &Limits) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        ".. Generated by `slate size --report doc/sizing.rst` (make sizing). Do not edit."
    );
    let _ = writeln!(out);
    let _ = writeln!(out, "Sizing");
    let _ = writeln!(out, "======");
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        "``slate size`` judged {} candidates of the grid in ``data/sizer.toml`` at {} corners\n\
         and {} of them met every rule. It chose the one of least supply current, {:.3} uA.\n\
         Each figure below is the equations' value made worse by its margin.",
        found.evaluated,
        found.judged.len(),
        found.feasible,
        found.chosen.supply_ua
    );
    let _ = writeln!(out);
    let _ = writeln!(out, "Chosen sizes\n------------\n");
    let _ = writeln!(out, ".. list-table::\n   :header-rows: 1\n\n   * - Knob\n     - Value");
    for (name, value) in sizes_rows(sizing) {
        let _ = writeln!(out, "   * - {name}\n     - {value}");
    }
    let _ = writeln!(out);
    let _ = writeln!(out, "Rules\n-----\n");
    let _ = writeln!(
        out,
        ".. list-table::\n   :header-rows: 1\n\n   * - Rule\n     - Worst corner\n     - Figure\n     - Limit\n     - Used"
    );
    for (rule, corner, figure, limit, used) in rule_rows(found) {
        let _ = writeln!(
            out,
            "   * - {}\n     - {corner}\n     - {figure:.4} {unit}\n     - {limit:.4} {unit}\n     - {:.1} %",
            rule.name(),
            used * 100.0,
            unit = rule.unit()
        );
    }
    let _ = writeln!(out);
    let _ = writeln!(out, "The binding rule is {}.", binding(found).name());
    let paper = found.judged.iter().map(|j| j.paper_period_ns).fold(0.0, f64::max);
    let _ = writeln!(
        out,
        "The paper's clock rule of 20 Ron·C gives {paper:.2} ns for this cell, against the 400 ns select."
    );
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        "Start-up and the reference scale\n--------------------------------\n"
    );
    let _ = writeln!(
        out,
        "At n = {} every output settles within 1 mV of its final value after the frames below,\n\
         counted from discharged hold nodes, against a limit of {} frames in the settings.",
        sizing.bias.reference_scale, settings.startup.frame_limit
    );
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        ".. list-table::\n   :header-rows: 1\n\n   * - Corner\n     - Frames"
    );
    for j in &found.judged {
        let _ = writeln!(out, "   * - {}\n     - {}", j.corner, j.startup_frames);
    }
    let _ = writeln!(out);
    let _ = writeln!(out, "Next candidates\n---------------\n");
    for (verdict, area) in &found.runners_up {
        let _ = writeln!(out, "- {}", describe(verdict, *area, settings));
    }
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        "Stretch rows and the mirror fault\n---------------------------------\n"
    );
    let _ = writeln!(
        out,
        "The noise is the differential output noise of one channel, the kT/C1 of both stage-1\n\
         cells and the track-mode noise of both stage-2 sides (\"Sizer rules\", Noise), made\n\
         worse by margin.noise = {}.",
        settings.margin.noise
    );
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        ".. list-table::\n   :header-rows: 1\n\n   * - Corner\n     - Noise\n     - Least current meeting {} uVrms",
        limits.noise_uv
    );
    for (j, (_, least)) in found.judged.iter().zip(&found.noise_least_ua) {
        let least = least.map_or("none on the grid".to_string(), |l| format!("{l:.3} uA"));
        let _ = writeln!(
            out,
            "   * - {}\n     - {:.1} uVrms\n     - {least}",
            j.corner, j.noise_uv
        );
    }
    let _ = writeln!(out);
    let tripled = tripled_ua(sizing);
    let caught = if tripled > limits.supply_ua {
        "so the planted fault is caught"
    } else {
        "so the planted fault would pass the supply row and stays a listed miss"
    };
    let _ = writeln!(
        out,
        "The area of one channel is {:.0} um2 against the stretch row's {:.0} um2. With the\n\
         master mirror's ratio tripled the array would draw {tripled:.3} uA against {} uA, {caught}.",
        found.area_um2,
        limits.area_um2 / CHANNELS,
        limits.supply_ua
    );
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::KIT_NAME;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    struct Inputs {
        settings: Settings,
        limits: Limits,
        devices: Devices,
        accuracy: Accuracy,
        corners: Vec<String>,
    }

    /// The fixture's typical MIM figure, so that capacitances at tt are the sizing's.
    const NOMINAL_MIM: f64 = 1.5;

    fn inputs() -> Inputs {
        Inputs {
            settings: Settings::read(&case("sizer_settings.toml")).unwrap(),
            limits: Limits::read(&case("sizer_limits.toml")).unwrap(),
            devices: Devices::read(&case("devices_fixture.toml")).unwrap(),
            accuracy: Accuracy::read(&case("sizer_accuracy.toml")).unwrap(),
            corners: vec!["tt".to_string(), "ff_cold".to_string()],
        }
    }

    impl Inputs {
        fn sizer(&self) -> Result<Sizer<'_>, String> {
            Sizer::new(
                &self.settings,
                &self.limits,
                &self.devices,
                &self.accuracy,
                &self.corners,
                NOMINAL_MIM,
            )
        }
    }

    fn meets(judged: &[CornerJudgement], rule: Rule) -> bool {
        judged.iter().all(|j| j.rules[&rule].used(rule) <= 1.0)
    }

    fn worst(judged: &[CornerJudgement], rule: Rule) -> Judged {
        judged[worst_corners(judged)[&rule]].rules[&rule]
    }

    /// C1 200 fF, C2 60 fF, ratio 3 and n = 1 on the test grid.
    const STARTING: Candidate = Candidate {
        c1: 1,
        c2: 1,
        ratio: 1,
        ..BASE
    };

    #[test]
    fn supply_by_hand() {
        assert!((supply_ua(200.0, 2.5, 4) - (200.0 + 8.0 * 500.0 * 1.25) * 1e-3).abs() < 1e-12);
        assert!((supply_ua(200.0, 3.0, 1) - 9.8).abs() < 1e-12);
    }

    #[test]
    fn every_candidate_once_in_a_fixed_order() {
        let settings = Settings::read(&case("sizer_settings.toml")).unwrap();
        let all = candidates(&settings);
        assert_eq!(all.len(), 2 * 2 * 2 * 3);
        assert_eq!(all[0], BASE);
        assert_eq!(all[1], Candidate { scale: 1, ..BASE });
        let last = all[all.len() - 1];
        assert_eq!((last.c1, last.c2, last.ratio, last.scale), (1, 1, 1, 2));
        let distinct: std::collections::HashSet<Candidate> = all.iter().copied().collect();
        assert_eq!(distinct.len(), all.len());
    }

    #[test]
    fn stage2_steps_by_hand() {
        let inputs = inputs();
        let sizer = inputs.sizer().unwrap();
        // C2 40 fF at tt against the 120 fF simulated: 140/60 of the step, n = 2
        let judged = sizer
            .judge(&Candidate {
                c2: 0,
                scale: 1,
                ..STARTING
            })
            .unwrap();
        let tt = &judged[0];
        let scale = 140.0 / 60.0;
        let parts = &sizer.parts[0];
        let stage1 = &parts.stage1[&(0, 0, 0, 0, 1)];
        let (d1_minus, d1_plus) = stage1.differential();
        assert!((tt.pedestal_minus_mv - (d1_minus + (0.2 - 0.3) * scale)).abs() < 1e-9);
        assert!((tt.pedestal_plus_mv - (d1_plus + (-0.1 - 0.3) * scale)).abs() < 1e-9);
        let margined = (1.25 * d1_minus.abs() + 1.3 * 0.1 * scale).max(1.25 * d1_plus.abs() + 1.3 * 0.4 * scale);
        assert!((tt.rules[&Rule::Pedestal].figure - margined).abs() < 1e-9);
        // Stage-2 bow from n = 1: -(0.2 - 0.1) / 2
        let stage2 = &parts.stage2[&(0, 0, 0, 0, 0)];
        assert!((stage2.bow_mv + 0.05 * scale).abs() < 1e-12);
        assert!((tt.rules[&Rule::Supply].figure - supply_ua(200.0, 3.0, 2)).abs() < 1e-12);
    }

    #[test]
    fn droop_and_noise_by_hand() {
        let inputs = inputs();
        let sizer = inputs.sizer().unwrap();
        let judged = sizer.judge(&STARTING).unwrap();
        let tt = &judged[0];
        // Stage 1: 5 (2.05 - 0.9) + 0.3 fA on C1 and the junctions at 1.65 V
        let c1 = 200.0 + 0.425 + 0.52;
        let stage1_mv = 6.05 * 16.0 / c1 * 1e-3;
        // Stage 2: 3 (2.8 - 2.0) + 0.2 fA and the dummy's 0.2 fA on 80 fF
        let stage2_mv = 2.8 * 16.0 / 80.0 * 1e-3;
        let parts = &sizer.parts[0];
        assert!((parts.stage1[&(0, 0, 0, 0, 1)].droop_mv - stage1_mv).abs() < 1e-12);
        assert!((parts.stage2[&(0, 0, 0, 0, 1)].droop_mv - stage2_mv).abs() < 1e-12);
        assert!((tt.rules[&Rule::Droop].figure - 1.25 * stage1_mv.max(stage2_mv)).abs() < 1e-12);
        assert!((tt.rules[&Rule::Droop].limit - 0.2).abs() < 1e-12);

        // The follower at 600 nA, its slope factor 1.4 and the load's 1.4
        let ktc = |c: f64| eq::ktc_uv(c, 27.0);
        let follower = &sizer.parts[0].follower[&(0, 0, 0, 0, 1, 1)];
        let load_over_follower = follower.noise_factor / (0.667 * 1.4) - 1.0;
        assert!(
            load_over_follower > 0.0 && load_over_follower < 1.0,
            "{load_over_follower}"
        );
        let v = eq::REFERENCE_V + follower.vsg_v;
        let switch_kohm = 1e3 / (40.0 * 0.3 / 0.4 * (v - (0.70 + 0.16 * (3.3 - v))));
        let stage2 = |n: f64| {
            let gm_ron = follower.gm_us / n * switch_kohm * 1e-3;
            ktc(80.0) * ((gm_ron + follower.noise_factor) / (1.0 + gm_ron)).sqrt()
        };
        let parts = &tt.noise_parts;
        assert_eq!((parts.stage1_signal_uv, parts.stage1_reference_uv), (ktc(c1), ktc(c1)));
        assert!((parts.stage2_signal_uv - stage2(1.0)).abs() < 1e-9);
        assert!(
            (parts.stage2_reference_uv - stage2(1.0)).abs() < 1e-9,
            "n = 1 at the starting point"
        );
        let total = (2.0 * ktc(c1).powi(2) + 2.0 * stage2(1.0).powi(2)).sqrt();
        assert!((parts.total_uv - total).abs() < 1e-9);
        assert!(
            (tt.noise_uv - 1.05 * total).abs() < 1e-9,
            "{} against {}",
            tt.noise_uv,
            1.05 * total
        );

        // At n = 4 the reference side has a quarter of the gm
        let judged = sizer.judge(&Candidate { scale: 2, ..STARTING }).unwrap();
        let parts = &judged[0].noise_parts;
        assert!((parts.stage2_reference_uv - stage2(4.0)).abs() < 1e-9);
        assert!(parts.stage2_reference_uv > parts.stage2_signal_uv);
    }

    #[test]
    fn acquisition_error_lies_between_the_best_and_worst_time_constants() {
        let inputs = inputs();
        let figures = inputs.devices.corner("tt").unwrap();
        let (n, p) = (
            figures.device("switch_n", 0.3, 0.45).unwrap(),
            figures.device("switch_p", 0.3, 0.4).unwrap(),
        );
        let vsb = &inputs.devices.vsb;
        let c_ff = 200.0 + 0.425 + 0.52;
        let ron = eq::ron_c(n, p, vsb, 3.3, c_ff).unwrap();
        let best = ron.points.iter().map(|p| p.ron_c_ns).fold(f64::INFINITY, f64::min);

        // A 20 ns window leaves an error that floating point resolves
        let bound = |tau: f64| 1.5 * (-20.0 / tau).exp();
        for step in [(0.9, 2.4), (2.4, 0.9)] {
            let error = eq::acquisition_error_v(n, p, vsb, 3.3, c_ff, step, 20.0, 1.0).unwrap();
            assert!(
                error <= bound(ron.worst_ns) && error >= bound(best),
                "{step:?}: {error} V"
            );
            let worse = eq::acquisition_error_v(n, p, vsb, 3.3, c_ff, step, 20.0, 1.25).unwrap();
            assert!(worse > error * 1.5, "{step:?}: {worse} V against {error} V");
        }

        // In 400 ns the error is far below the floor of floating point on 2.4 V
        let judged = inputs.sizer().unwrap().judge(&STARTING).unwrap();
        assert!(judged[0].acquisition_error_mv < 1e-9);
    }

    #[test]
    fn a_candidate_just_past_each_limit_is_refused_and_just_inside_taken() {
        let base = inputs();
        let judged = base.sizer().unwrap().judge(&STARTING).unwrap();
        for rule in [Rule::Acquisition, Rule::Pedestal, Rule::Droop, Rule::Inl, Rule::Supply] {
            let figure = worst(&judged, rule).figure;
            for (factor, expected) in [(1.0 + 1e-9, true), (1.0 - 1e-9, false)] {
                let mut inputs = inputs();
                let limit = figure * factor;
                match rule {
                    Rule::Acquisition => inputs.limits.acquisition_mv = limit,
                    Rule::Pedestal => inputs.limits.pedestal_mv = limit,
                    Rule::Droop => inputs.limits.droop_mv = limit + inputs.settings.droop.feedthrough_mv,
                    Rule::Inl => inputs.limits.inl_mv = limit,
                    _ => inputs.limits.supply_ua = limit,
                }
                let judged = inputs.sizer().unwrap().judge(&STARTING).unwrap();
                assert_eq!(meets(&judged, rule), expected, "{} at a limit of {limit}", rule.name());
            }
        }

        // The rise through its margin, the headroom and the start-up through the settings
        let settle = worst(&judged, Rule::Rise).figure / base.settings.margin.follower_settle;
        let headroom = worst(&judged, Rule::Headroom).figure;
        let frames = worst(&judged, Rule::Startup).figure as u32;
        for (step, expected) in [(1e-9, true), (-1e-9, false)] {
            let mut inputs = inputs();
            inputs.settings.margin.follower_settle = 400.0 / settle * (1.0 - step);
            inputs.settings.headroom.load_v = headroom * (1.0 - step);
            inputs.settings.startup.frame_limit = if expected { frames } else { frames - 1 };
            let judged = inputs.sizer().unwrap().judge(&STARTING).unwrap();
            for rule in [Rule::Rise, Rule::Headroom, Rule::Startup] {
                assert_eq!(meets(&judged, rule), expected, "{}", rule.name());
            }
        }
    }

    #[test]
    fn the_lower_current_wins_in_either_order() {
        let verdict = |supply: f64, index: usize| Verdict {
            candidate: BASE,
            index,
            supply_ua: supply,
            feasible: true,
            failed: Vec::new(),
        };
        let (low, high) = (verdict(5.2, 7), verdict(6.2, 3));
        for (first, second) in [(&low, &high), (&high, &low)] {
            let mut keys = [
                order_key(first, 700.0, 3000.0, 200.0),
                order_key(second, 700.0, 3000.0, 200.0),
            ];
            keys.sort_by(compare_keys);
            assert_eq!(keys[0].0, 5.2);
        }
        // At one current a cell within the area row, then the larger C1, then the smaller area
        let a = order_key(&low, 3100.0, 3000.0, 300.0);
        let b = order_key(&low, 900.0, 3000.0, 200.0);
        assert_eq!(compare_keys(&b, &a), std::cmp::Ordering::Less);
        let c = order_key(&low, 950.0, 3000.0, 300.0);
        assert_eq!(compare_keys(&c, &b), std::cmp::Ordering::Less);
    }

    #[test]
    fn the_worst_corner_is_found_in_either_order() {
        let inputs = inputs();
        let judged = inputs.sizer().unwrap().judge(&STARTING).unwrap();
        let mut swapped = judged.clone();
        swapped.reverse();
        for (list, corner) in [(&judged, "ff_cold"), (&swapped, "ff_cold")] {
            let mut list = list.clone();
            let index = list.iter().position(|j| j.corner == corner).unwrap();
            list[index].rules.get_mut(&Rule::Pedestal).unwrap().figure = 2.9;
            list[1 - index].rules.get_mut(&Rule::Pedestal).unwrap().figure = 2.1;
            assert_eq!(list[worst_corners(&list)[&Rule::Pedestal]].corner, corner);
        }
    }

    #[test]
    fn a_grid_without_a_feasible_candidate_names_the_rule() {
        let mut inputs = inputs();
        inputs.limits.pedestal_mv = 0.01;
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let error = match search(&inputs.sizer().unwrap(), &kit) {
            Err(error) => error,
            Ok(_) => panic!("a search with a 10 uV pedestal row found a candidate"),
        };
        assert!(error.contains("no candidate meets the pedestal rule"), "{error}");
    }

    #[test]
    fn the_search_takes_the_least_current() {
        let inputs = inputs();
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let found = search(&inputs.sizer().unwrap(), &kit).unwrap();
        assert_eq!(found.evaluated, 24);
        let sizer = inputs.sizer().unwrap();
        for candidate in candidates(&inputs.settings) {
            let judged = sizer.judge(&candidate).unwrap();
            if RULES.iter().all(|rule| meets(&judged, *rule)) {
                assert!(judged[0].rules[&Rule::Supply].figure >= found.chosen.supply_ua);
            }
        }
        assert!(found
            .runners_up
            .iter()
            .all(|(v, _)| v.supply_ua >= found.chosen.supply_ua));
    }

    #[test]
    fn a_margin_below_the_measured_least_margin_is_refused() {
        let mut inputs = inputs();
        inputs.settings.margin.stage2_step = 1.1;
        let error = inputs.sizer().err().unwrap();
        assert!(
            error.contains("margin.stage2_step = 1.1") && error.contains("stage2_injection"),
            "{error}"
        );
    }

    #[test]
    fn a_noise_margin_just_below_its_least_margin_is_refused() {
        // The fixture's stage-2 noise needs 1.02, its stage-1 kT/C 1.0
        for (margin, taken) in [(1.02 - 1e-9, false), (1.02, true)] {
            let mut inputs = inputs();
            inputs.settings.margin.noise = margin;
            match inputs.sizer() {
                Ok(_) => assert!(taken, "margin.noise = {margin} was taken"),
                Err(error) => {
                    assert!(!taken, "margin.noise = {margin}: {error}");
                    assert!(
                        error.contains(&format!("margin.noise = {margin}")) && error.contains("'noise_stage2'"),
                        "{error}"
                    );
                }
            }
        }
    }

    #[test]
    fn a_grid_that_varies_the_simulated_stage2_devices_is_refused() {
        let mut inputs = inputs();
        inputs.settings.grid.dummy_w = vec![0.3, 0.45];
        let error = inputs.sizer().err().unwrap();
        assert!(error.contains("simulated with a 0.3/0.4 um switch"), "{error}");
    }

    #[test]
    fn missing_or_garbled_inputs_are_refused() {
        let error = Accuracy::read(&case("accuracy_garbled.toml")).unwrap_err();
        assert!(error.contains("cannot parse the accuracy file"), "{error}");
        let error = Accuracy::read(&case("accuracy_missing.toml")).unwrap_err();
        assert!(error.contains("cannot read the accuracy of the equations"), "{error}");
        let error = Settings::read(&case("sizer_settings_garbled.toml")).unwrap_err();
        assert!(error.contains("cannot parse sizer settings"), "{error}");
        let error = Limits::read(&case("limits_two_corners.toml")).unwrap_err();
        assert!(error.contains("no row 'acquisition'"), "{error}");
    }

    #[test]
    fn a_well_allowance_below_zero_or_missing_is_refused() {
        let mut settings = Settings::read(&case("sizer_settings.toml")).unwrap();
        settings.node.well_ff = 0.0;
        assert!(settings.check().is_ok());
        settings.node.well_ff = -0.001;
        let error = settings.check().unwrap_err();
        assert!(
            error.contains("node.well_ff = -0.001 must be a number from 0 up"),
            "{error}"
        );

        let text = std::fs::read_to_string(case("sizer_settings.toml")).unwrap();
        let missing = std::env::temp_dir().join("slate_sizer_settings_without_well.toml");
        std::fs::write(&missing, text.replace("well_ff = 0.0\n", "")).unwrap();
        let error = Settings::read(&missing).unwrap_err();
        assert!(error.contains("well_ff"), "{error}");
    }

    #[test]
    fn the_written_sizing_reads_back() {
        let inputs = inputs();
        let sizing = STARTING.sizing(&inputs.settings);
        let text = sizing_text(&sizing, "tests/cases");
        assert!(text.starts_with("# Generated by `slate size`"));
        let back: Sizing = toml::from_str(&text).unwrap();
        assert_eq!(back, sizing);
    }
}
