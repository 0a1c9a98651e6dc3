//! Runs the device characterisation decks in ngspice.
//!
//! Each corner gets a run folder with five small decks for each device of ROLES and one
//! for the MIM capacitor. Corners run in parallel, one ngspice process per worker thread.
//! The figures are read from what the decks print, and the file is written only when
//! every figure of every corner has been read.

mod deck;
mod extract;
mod record;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;
use std::thread;
use std::time::Instant;

use clap::Args;

use self::deck::Bench;
use self::extract::round5;
use self::record::Records;
use super::{CornerFigures, DeviceFigures, Devices};
use crate::corners::{self, Corner};
use crate::kit::Kit;
use crate::output::write_atomic;
use crate::physics::EPSILON_0;
use crate::settings::{Grid, Settings};
use crate::sizing::Sizing;

/// Folder that holds one run folder per corner.
const RUNS_PATH: &str = "build/devices";

const VSB: [f64; 7] = [0.0, 0.4, 0.8, 1.2, 1.6, 2.0, 2.4];
/// Hold and far voltages of stage 1 (1.25 to 2.05 V held, 0.9 to 2.4 V on the input) and
/// of stage 2 (2.0 to 2.8 V, the follower outputs on both sides of its switch)
const HOLD: [f64; 6] = [1.25, 1.65, 2.0, 2.05, 2.4, 2.8];
const FAR: [f64; 7] = [0.9, 1.25, 1.65, 2.0, 2.05, 2.4, 2.8];

/// Switch size of the paper's S/H cell (Section 4), um.
const PAPER_SWITCH: (f64, f64) = (1.8, 0.6);

/// Drain currents per W/L that bound the subthreshold slope measurement, A.
const SUBTHRESHOLD_LOW: f64 = 1e-9;
const SUBTHRESHOLD_HIGH: f64 = 1e-8;

/// Overdrive above the threshold where the mobility fit starts, V.
const FIT_OVERDRIVE: f64 = 0.2;

#[derive(Args, Debug)]
pub struct Options {
    /// Sizing whose device geometries are characterised
    #[arg(long, default_value = crate::sizing::DEFAULT_PATH)]
    pub sizing: PathBuf,
    /// Sizer settings whose grid of geometries is characterised as well
    #[arg(long, default_value = crate::settings::DEFAULT_PATH)]
    pub settings: PathBuf,
    /// Limits file whose corners are run
    #[arg(long, default_value = crate::corners::LIMITS_PATH)]
    pub limits: PathBuf,
    /// File to write
    #[arg(long, default_value = super::DEFAULT_PATH)]
    pub out: PathBuf,
    /// Largest number of ngspice processes at once
    #[arg(long, default_value_t = 3)]
    pub jobs: usize,
}

/// A device to characterise and the size it is taken at.
#[derive(Clone, Debug, PartialEq)]
struct Role {
    name: &'static str,
    model: &'static str,
    w: f64,
    l: f64,
}

impl Role {
    fn new(name: &'static str, model: &'static str, (w, l): (f64, f64)) -> Role {
        Role { name, model, w, l }
    }

    /// Stem of the run files, unique for a role and size.
    fn stem(&self) -> String {
        format!("{}_w{}_l{}", self.name, self.w, self.l)
    }

    /// +1 for an NMOS, -1 for a PMOS, whose voltages and currents are flipped.
    fn sign(&self) -> f64 {
        if self.model == NMOS {
            1.0
        } else {
            -1.0
        }
    }
}

const NMOS: &str = "sg13_hv_nmos";
const PMOS: &str = "sg13_hv_pmos";

/// The tables that the threshold, junction and leakage figures follow.
#[derive(Clone, Debug)]
struct Tables {
    vsb: Vec<f64>,
    hold: Vec<f64>,
    far: Vec<f64>,
}

impl Default for Tables {
    fn default() -> Tables {
        Tables {
            vsb: VSB.to_vec(),
            hold: HOLD.to_vec(),
            far: FAR.to_vec(),
        }
    }
}

/// A role, its model, the sizing's size and the widths and lengths of a grid.
type RoleKnobs = (
    &'static str,
    &'static str,
    (f64, f64),
    fn(&Grid) -> (&Vec<f64>, &Vec<f64>),
);

/// The devices of ROLES at the sizes of each of `grids`, the sizer's and the noise
/// study's, then at the sizing's where it lies off them, and the paper's. The order does
/// not follow the sizing, so that a new sizing on the grid leaves the file as it was, and a
/// size that the study adds comes after the grid's.
fn roles(sizing: &Sizing, grids: &[Grid]) -> Vec<Role> {
    let s = sizing;
    let knobs: [RoleKnobs; 6] = [
        ("switch_n", NMOS, (s.switch.nmos_w, s.switch.nmos_l), |g| {
            (&g.nmos_w, &g.nmos_l)
        }),
        ("switch_p", PMOS, (s.switch.pmos_w, s.switch.pmos_l), |g| {
            (&g.pmos_w, &g.pmos_l)
        }),
        ("follower", PMOS, (s.follower.w, s.follower.l), |g| {
            (&g.follower_w, &g.follower_l)
        }),
        ("load", PMOS, (s.load.w, s.load.l), |g| (&g.load_w, &g.load_l)),
        ("stage2_switch", PMOS, (s.stage2.switch_w, s.stage2.switch_l), |g| {
            (&g.stage2_switch_w, &g.stage2_switch_l)
        }),
        ("stage2_dummy", PMOS, (s.stage2.dummy_w, s.stage2.dummy_l), |g| {
            (&g.dummy_w, &g.dummy_l)
        }),
    ];
    let mut roles = Vec::new();
    for (name, model, own, knob) in knobs {
        let sizes = grids.iter().flat_map(|grid| {
            let (widths, lengths) = knob(grid);
            Settings::sizes(widths, lengths)
        });
        for size in sizes.chain([own]) {
            let same =
                |role: &Role| role.name == name && (role.w - size.0).abs() < 1e-6 && (role.l - size.1).abs() < 1e-6;
            if !roles.iter().any(same) {
                roles.push(Role::new(name, model, size));
            }
        }
    }
    roles.push(Role::new("paper_n", NMOS, PAPER_SWITCH));
    roles.push(Role::new("paper_p", PMOS, PAPER_SWITCH));
    roles
}

/// The sizer's grid, and the noise study's widened grid when the settings hold one.
fn grids(settings: &Settings) -> Vec<Grid> {
    [Some(settings.grid.clone()), settings.study_grid()]
        .into_iter()
        .flatten()
        .collect()
}

/// How ngspice is started on this kit.
struct Simulator {
    pdk_root: PathBuf,
    kit: String,
    spiceinit: PathBuf,
}

impl Simulator {
    fn new(kit: &Kit) -> Result<Simulator, String> {
        let pdk_root = kit
            .root
            .parent()
            .ok_or("the kit has no PDK_ROOT above it")?
            .to_path_buf();
        let spiceinit = kit.root.join("libs.tech/ngspice/.spiceinit");
        if !spiceinit.is_file() {
            return Err(format!("the kit has no ngspice start-up file {}", spiceinit.display()));
        }
        Ok(Simulator {
            pdk_root,
            kit: kit.name.clone(),
            spiceinit,
        })
    }

    /// The version line of the ngspice on PATH, which must be ngspice 45.
    fn version(&self) -> Result<String, String> {
        let output = Command::new("ngspice")
            .arg("-v")
            .output()
            .map_err(|e| format!("simulator: cannot start ngspice: {e}"))?;
        record::simulator(&String::from_utf8_lossy(&output.stdout)).map_err(|e| format!("simulator: {e}"))
    }

    /// Empties `folder` and puts the kit's start-up file in it.
    fn prepare(&self, folder: &Path) -> Result<(), String> {
        if folder.exists() {
            fs::remove_dir_all(folder).map_err(|e| format!("cannot empty run folder {}: {e}", folder.display()))?;
        }
        fs::create_dir_all(folder).map_err(|e| format!("cannot create run folder {}: {e}", folder.display()))?;
        fs::copy(&self.spiceinit, folder.join(".spiceinit")).map_err(|e| {
            format!(
                "cannot copy {} into {}: {e}",
                self.spiceinit.display(),
                folder.display()
            )
        })?;
        Ok(())
    }

    /// Writes `text` as `folder/stem.cir`, runs it, and keeps stdout and stderr beside it.
    /// `place` names the corner and device, `figures` what the deck gives.
    fn run(&self, folder: &Path, stem: &str, text: &str, place: &str, figures: &str) -> Result<Run, String> {
        let fail = |reason: String, tail: &str| format!("{place}, {figures}: {reason}{tail}");
        let deck = format!("{stem}.cir");
        fs::write(folder.join(&deck), text).map_err(|e| fail(format!("cannot write {deck}: {e}"), ""))?;
        let output = Command::new("ngspice")
            .arg("-b")
            .arg(&deck)
            .current_dir(folder)
            .env("PDK_ROOT", &self.pdk_root)
            .env("PDK", &self.kit)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .map_err(|e| fail(format!("cannot start ngspice: {e}"), ""))?;
        let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
        let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
        for (extension, content) in [("out", &stdout), ("err", &stderr)] {
            fs::write(folder.join(format!("{stem}.{extension}")), content)
                .map_err(|e| fail(format!("cannot write {stem}.{extension}: {e}"), ""))?;
        }

        let tail = tail(&stderr, &folder.join(format!("{stem}.err")));
        if !output.status.success() {
            return Err(fail(format!("ngspice ended with {}", output.status), &tail));
        }
        if let Some(line) = record::failure(&stderr).or_else(|| record::failure(&stdout)) {
            return Err(fail(format!("ngspice reported '{line}'"), &tail));
        }
        let records = Records::parse(&stdout).map_err(|e| fail(e, &tail))?;
        Ok(Run {
            place: place.to_string(),
            tail,
            records,
        })
    }
}

/// The figures printed by one deck, and where they came from.
struct Run {
    place: String,
    tail: String,
    records: Records,
}

impl Run {
    fn fail(&self, figure: &str, reason: &str) -> String {
        format!("{}, {figure}: {reason}{}", self.place, self.tail)
    }

    fn scalar(&self, figure: &str, key: &str) -> Result<f64, String> {
        self.records.scalar(key).map_err(|e| self.fail(figure, &e))
    }

    fn curve(&self, figure: &str, key: &str) -> Result<&[f64], String> {
        self.records.curve(key).map_err(|e| self.fail(figure, &e))
    }
}

fn tail(stderr: &str, path: &Path) -> String {
    let lines: Vec<&str> = stderr.lines().filter(|line| !line.trim().is_empty()).collect();
    if lines.is_empty() {
        return String::new();
    }
    let start = lines.len().saturating_sub(8);
    format!(
        "\nngspice stderr, last lines of {}:\n  {}",
        path.display(),
        lines[start..].join("\n  ")
    )
}

pub fn run(kit_name: &str, options: &Options) -> Result<(), String> {
    if options.jobs == 0 {
        return Err("--jobs must be at least 1".to_string());
    }
    let kit = Kit::from_env(kit_name).map_err(|e| e.to_string())?;
    let sizing = Sizing::read(&options.sizing, &kit).map_err(|e| e.to_string())?;
    let settings = Settings::read(&options.settings)?;
    let corners = corners::read(&options.limits)?;
    let simulator = Simulator::new(&kit)?;
    let version = simulator.version()?;

    let started = Instant::now();
    let tables = Tables::default();
    let figures = characterise(
        &simulator,
        &corners,
        &roles(&sizing, &grids(&settings)),
        &tables,
        Path::new(RUNS_PATH),
        options.jobs,
    )?;
    let devices = Devices {
        kit: kit.name.clone(),
        simulator: version,
        vsb: tables.vsb,
        hold: tables.hold,
        far: tables.far,
        corner: figures,
    };
    devices.check()?;

    let body = toml::to_string(&devices).map_err(|e| format!("cannot write the device figures: {e}"))?;
    let text = format!(
        "# Generated by `slate devices` from ngspice runs on the {} models at every corner of {}.\n\
         # Device sizes from {}, the grid and the noise study of {} and the paper's 1.8/0.6 um switches.\n\n{body}",
        kit.name,
        options.limits.display(),
        options.sizing.display(),
        options.settings.display(),
    );
    write_atomic(&options.out, text.as_bytes())?;
    println!(
        "{} ({} corners in {:.0} s)",
        options.out.display(),
        devices.corner.len(),
        started.elapsed().as_secs_f64()
    );
    Ok(())
}

/// The figures of every corner, in the order of `corners`, with at most `jobs` corners
/// running at once. After the first failure no further corner is started.
fn characterise(
    simulator: &Simulator,
    corners: &[Corner],
    roles: &[Role],
    tables: &Tables,
    runs: &Path,
    jobs: usize,
) -> Result<Vec<CornerFigures>, String> {
    let next = AtomicUsize::new(0);
    let failed = AtomicBool::new(false);
    let results: Vec<Mutex<Option<Result<CornerFigures, String>>>> = corners.iter().map(|_| Mutex::new(None)).collect();

    thread::scope(|scope| {
        for _ in 0..jobs.min(corners.len()) {
            scope.spawn(|| {
                while !failed.load(Ordering::SeqCst) {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(corner) = corners.get(index) else { break };
                    let result = characterise_corner(simulator, corner, roles, tables, runs);
                    if result.is_err() {
                        failed.store(true, Ordering::SeqCst);
                    }
                    *results[index].lock().unwrap() = Some(result);
                }
            });
        }
    });

    let mut figures = Vec::new();
    let mut errors = Vec::new();
    for result in results {
        match result.into_inner().unwrap() {
            Some(Ok(corner)) => figures.push(corner),
            Some(Err(e)) => errors.push(e),
            None => {}
        }
    }
    if !errors.is_empty() {
        return Err(format!("{}\nnothing was written", errors.join("\n")));
    }
    Ok(figures)
}

fn characterise_corner(
    simulator: &Simulator,
    corner: &Corner,
    roles: &[Role],
    tables: &Tables,
    runs: &Path,
) -> Result<CornerFigures, String> {
    // The corner's name becomes a folder that is emptied, so only plain names are taken.
    let plain = |c: char| c.is_ascii_alphanumeric() || c == '_' || c == '-';
    if corner.name.is_empty() || !corner.name.chars().all(plain) {
        return Err(format!(
            "corner '{}': a corner name of letters, digits, _ and - is needed for its run folder",
            corner.name
        ));
    }
    let folder = runs.join(&corner.name);
    simulator
        .prepare(&folder)
        .map_err(|e| format!("corner {}: {e}", corner.name))?;

    // MIM capacitor
    let place = format!("corner {}", corner.name);
    let mim = simulator.run(
        &folder,
        "cap_cmim",
        &deck::mim(corner),
        &format!("{place}, cap_cmim"),
        "mim_ff_per_um2",
    )?;
    let capacitance =
        capacitance(mim.scalar("mim_ff_per_um2", "minus")?).map_err(|e| mim.fail("mim_ff_per_um2", &e))?;
    let mim_ff_per_um2 = round5(capacitance * 1e15 / (deck::MIM_SIDE * deck::MIM_SIDE));

    let device = roles
        .iter()
        .map(|role| characterise_device(simulator, &folder, corner, role, tables))
        .collect::<Result<Vec<_>, _>>()?;

    Ok(CornerFigures {
        name: corner.name.clone(),
        process: corner.process.clone(),
        cap: corner.cap_section(),
        temp: corner.temp,
        vdd: corner.vdd,
        mim_ff_per_um2,
        device,
    })
}

fn characterise_device(
    simulator: &Simulator,
    folder: &Path,
    corner: &Corner,
    role: &Role,
    tables: &Tables,
) -> Result<DeviceFigures, String> {
    let sign = role.sign();
    let per_square = role.w / role.l;
    let place = format!("corner {}, {} at {}/{} um", corner.name, role.name, role.w, role.l);
    let run = |bench: Bench| {
        let text = deck::device(bench, role, corner, tables);
        simulator.run(
            folder,
            &format!("{}_{}", role.stem(), bench.name()),
            &text,
            &place,
            bench.figures(),
        )
    };

    // oxide, threshold and mobility
    let linear = run(Bench::Linear)?;
    let toxo = linear.scalar("cox_ff_per_um2", "toxo")?;
    let epsroxo = linear.scalar("cox_ff_per_um2", "epsroxo")?;
    let cox_ff_per_um2 = epsroxo * EPSILON_0 / toxo * 1e3;

    let gate: Vec<f64> = linear.curve("vt", "gate")?.iter().map(|v| sign * v).collect();
    let mut vt = Vec::new();
    let mut ucox_ua_per_v2 = 0.0;
    for (index, &vsb) in tables.vsb.iter().enumerate() {
        let drain = linear.curve("vt", &deck::drain_at_vsb(vsb))?;
        let gds: Vec<f64> = drain.iter().map(|i| sign * i / deck::LINEAR_DRAIN).collect();
        let threshold =
            extract::threshold(&gate, &gds).map_err(|e| linear.fail("vt", &format!("at vsb = {vsb} V, {e}")))?;
        if index == 0 {
            let slope = extract::fitted_slope(&gate, &gds, threshold + FIT_OVERDRIVE)
                .map_err(|e| linear.fail("ucox_ua_per_v2", &e))?;
            ucox_ua_per_v2 = slope / per_square * 1e6;
        }
        vt.push(round5(threshold));
    }

    // subthreshold slope
    let subthreshold = run(Bench::Subthreshold)?;
    let gate: Vec<f64> = subthreshold
        .curve("slope_factor", "gate")?
        .iter()
        .map(|v| sign * v)
        .collect();
    let drain: Vec<f64> = subthreshold
        .curve("slope_factor", "drain")?
        .iter()
        .map(|i| sign * i)
        .collect();
    let low = SUBTHRESHOLD_LOW * per_square;
    let high = SUBTHRESHOLD_HIGH * per_square;
    let slope_factor = extract::slope_factor(&gate, &drain, low, high, corner.temp)
        .map_err(|e| subthreshold.fail("slope_factor", &e))?;

    // gate-drain overlap
    let overlap = run(Bench::Overlap)?;
    let cgd = capacitance(overlap.scalar("cov_ff_per_um", "gate")?).map_err(|e| overlap.fail("cov_ff_per_um", &e))?;
    let cov_ff_per_um = cgd * 1e15 / role.w;

    // drain junction
    let junction = run(Bench::Junction)?;
    let mut cj_ff = Vec::new();
    for &hold in &tables.hold {
        let imaginary = junction.scalar("cj_ff", &deck::bulk_at_hold(hold))?;
        let cdb = capacitance(imaginary).map_err(|e| junction.fail("cj_ff", &format!("at {hold} V, {e}")))?;
        cj_ff.push(round5(cdb * 1e15));
    }

    // off-state leakage
    let leakage = run(Bench::Leakage)?;
    check_convention(&leakage, sign)?;
    let mut leak_fa = Vec::new();
    for &hold in &tables.hold {
        let mut row = Vec::new();
        for &far in &tables.far {
            row.push(round5(leakage.scalar("leak_fa", &deck::drain_at(hold, far))? * 1e15));
        }
        leak_fa.push(row);
    }

    Ok(DeviceFigures {
        role: role.name.to_string(),
        model: role.model.to_string(),
        w: role.w,
        l: role.l,
        cox_ff_per_um2: round5(cox_ff_per_um2),
        ucox_ua_per_v2: round5(ucox_ua_per_v2),
        vt,
        slope_factor: round5(slope_factor),
        cov_ff_per_um: round5(cov_ff_per_um),
        cj_ff,
        leak_fa,
    })
}

/// Capacitance from the imaginary part of the AC current into the grounded terminal.
fn capacitance(imaginary: f64) -> Result<f64, String> {
    let farads = imaginary / (2.0 * std::f64::consts::PI * deck::FREQUENCY);
    if farads <= 0.0 {
        return Err(format!("the capacitance {farads:e} F is not positive"));
    }
    Ok(farads)
}

/// The leakage is read as minus the current of the drain's voltage source, which ngspice
/// counts positive into the source's plus terminal. The leakage deck first turns the
/// device fully on and prints the model's own drain current beside that reading; both
/// must agree, with the PMOS's model current counted from source to drain.
fn check_convention(leakage: &Run, sign: f64) -> Result<(), String> {
    let (model, drain) = leakage
        .records
        .pair("convention")
        .map_err(|e| leakage.fail("leak_fa", &e))?;
    let flowing = sign * drain;
    if model <= 0.0 || (flowing - model).abs() > 1e-3 * model {
        let reason = format!("the on-state drain current is {drain:e} A by its source and {model:e} A by the model");
        return Err(leakage.fail("leak_fa", &format!("{reason}, so the sign of the leakage is unknown")));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::KIT_NAME;

    #[test]
    fn convention_is_checked_both_ways() {
        let run = |text: &str| Run {
            place: "corner tt, switch_n".to_string(),
            tail: String::new(),
            records: Records::parse(text).unwrap(),
        };
        assert!(check_convention(&run("slate convention 1.3e-4 1.3e-4\n"), 1.0).is_ok());
        assert!(check_convention(&run("slate convention 1.3e-4 -1.3e-4\n"), 1.0).is_err());
        assert!(check_convention(&run("slate convention 5.6e-5 -5.6e-5\n"), -1.0).is_ok());
        assert!(check_convention(&run("slate convention 5.6e-5 5.6e-5\n"), -1.0).is_err());
        assert!(check_convention(&run("slate convention 1.0e-4 1.0011e-4\n"), 1.0).is_err());
        assert!(check_convention(&run("slate convention 1.0e-4 1.0009e-4\n"), 1.0).is_ok());
    }

    fn starting() -> (Sizing, Settings) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let text = fs::read_to_string(root.join(crate::sizing::DEFAULT_PATH)).unwrap();
        let settings = Settings::read(&root.join(crate::settings::DEFAULT_PATH)).unwrap();
        (toml::from_str(&text).unwrap(), settings)
    }

    #[test]
    fn roles_follow_the_schema_once_for_each_size() {
        let (sizing, settings) = starting();
        let roles = roles(&sizing, &[settings.grid.clone()]);
        let mut names: Vec<&str> = roles.iter().map(|role| role.name).collect();
        names.dedup();
        assert!(names.into_iter().eq(super::super::ROLES));
        assert_eq!((roles[0].sign(), roles[0].name), (1.0, "switch_n"));
        let g = &settings.grid;
        assert_eq!((roles[0].w, roles[0].l), (g.nmos_w[0], g.nmos_l[0]));

        let count = |name: &str| roles.iter().filter(|role| role.name == name).count();
        assert_eq!(count("switch_n"), g.nmos_w.len() * g.nmos_l.len());
        assert_eq!(count("follower"), g.follower_w.len() * g.follower_l.len());
        let stems: std::collections::HashSet<String> = roles.iter().map(Role::stem).collect();
        assert_eq!(stems.len(), roles.len());
    }

    #[test]
    fn a_sizing_off_the_grid_adds_its_own_size() {
        let (mut sizing, settings) = starting();
        sizing.follower.w = 5.0;
        let roles = roles(&sizing, &[settings.grid.clone()]);
        let followers: Vec<(f64, f64)> = roles
            .iter()
            .filter(|role| role.name == "follower")
            .map(|role| (role.w, role.l))
            .collect();
        let g = &settings.grid;
        assert_eq!(followers[followers.len() - 1], (5.0, sizing.follower.l));
        assert_eq!(followers.len(), g.follower_w.len() * g.follower_l.len() + 1);
    }

    #[test]
    fn the_study_adds_its_sizes_after_the_grid() {
        let (sizing, mut settings) = starting();
        let g = settings.grid.clone();
        settings.study = Some(crate::settings::StudyGrid {
            c1_ff: g.c1_ff.clone(),
            c2_ff: g.c2_ff.clone(),
            follower_w: [g.follower_w.clone(), vec![30.0, 40.0]].concat(),
            mirror_ratio: g.mirror_ratio.clone(),
        });
        let grid_only = roles(&sizing, &[g.clone()]);
        let with_study = roles(&sizing, &grids(&settings));
        let followers = |roles: &[Role]| -> Vec<(f64, f64)> {
            roles
                .iter()
                .filter(|r| r.name == "follower")
                .map(|r| (r.w, r.l))
                .collect()
        };
        let (before, after) = (followers(&grid_only), followers(&with_study));
        assert_eq!(after[..before.len()], before[..]);
        let added: Vec<(f64, f64)> = g.follower_l.iter().flat_map(|&l| [(30.0, l), (40.0, l)]).collect();
        let mut tail = after[before.len()..].to_vec();
        tail.sort_by(|a, b| a.partial_cmp(b).unwrap());
        let mut added = added;
        added.sort_by(|a, b| a.partial_cmp(b).unwrap());
        assert_eq!(tail, added);
        let others =
            |roles: &[Role]| -> Vec<String> { roles.iter().filter(|r| r.name != "follower").map(Role::stem).collect() };
        assert_eq!(others(&grid_only), others(&with_study));
    }

    #[test]
    fn capacitance_must_be_positive() {
        let f = deck::FREQUENCY;
        assert!((capacitance(2.0 * std::f64::consts::PI * f * 1e-15).unwrap() - 1e-15).abs() < 1e-24);
        assert!(capacitance(-1e-10).is_err());
        assert!(capacitance(0.0).is_err());
    }

    #[test]
    fn switch_n_linear_deck_at_tt() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let sizing = Sizing::read(&root.join(crate::sizing::DEFAULT_PATH), &kit).unwrap();
        let corners = corners::read(&root.join(corners::LIMITS_PATH)).unwrap();
        let tt = corners::find(&corners, "tt").unwrap();
        let (_, settings) = starting();
        let switch_n = roles(&sizing, &grids(&settings))
            .into_iter()
            .find(|role| role.name == "switch_n" && role.w == sizing.switch.nmos_w && role.l == sizing.switch.nmos_l)
            .unwrap();
        let switch_n = &switch_n;
        assert_eq!(switch_n.name, "switch_n");

        let simulator = Simulator::new(&kit).unwrap();
        let folder = std::env::temp_dir().join(format!("slate-devices-test-{}", std::process::id()));
        simulator.prepare(&folder).unwrap();
        let text = deck::device(Bench::Linear, switch_n, tt, &Tables::default());
        let run = simulator.run(
            &folder,
            "switch_n_linear",
            &text,
            "corner tt, switch_n",
            Bench::Linear.figures(),
        );
        let _ = fs::remove_dir_all(&folder);
        let records = run.unwrap().records;

        let cox = records.scalar("epsroxo").unwrap() * EPSILON_0 / records.scalar("toxo").unwrap() * 1e3;
        assert!((cox - 4.65).abs() < 0.05, "Cox {cox} fF/um2");
        let gds: Vec<f64> = records
            .curve("drain_vsb0")
            .unwrap()
            .iter()
            .map(|i| i / deck::LINEAR_DRAIN)
            .collect();
        let vt = extract::threshold(records.curve("gate").unwrap(), &gds).unwrap();
        assert!((0.3..1.2).contains(&vt), "vt {vt} V");
    }
}
