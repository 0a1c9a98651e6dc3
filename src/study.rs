//! The noise study of `slate size`. Every candidate of the widened grid in
//! the settings' [study] is judged with the sizer's own rules, margins and figures. For
//! each supply current the study keeps the least noise that a candidate meeting every rule
//! reaches at that current or below, at tt and at the worst corner, and it finds the least
//! current at which every corner meets the noise stretch row. The search that chooses the
//! design never reads the widened grid.

use std::collections::{BTreeMap, HashMap};
use std::fmt::Write as _;
use std::time::Instant;

use crate::equations as eq;
use crate::kit::Kit;
use crate::settings::{Grid, Settings};
use crate::sizer::{candidates, sizing_text, Candidate, CornerJudgement, Limits, Rule, Sizer, CHANNELS, RULES};
use crate::sizing::Sizing;

/// Where `make sizing` writes the curve, and the plot that is drawn from it.
pub const CURVE_PATH: &str = "data/noise_study.toml";
pub const PLOT: &str = "noise_study.svg";

/// The corner whose noise the curve gives beside the worst one.
pub const TYPICAL: &str = "tt";

/// A candidate that meets every rule, with its noise at tt and at its worst corner, uVrms.
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub index: usize,
    pub candidate: Candidate,
    pub supply_ua: f64,
    pub typical_uv: f64,
    pub worst_uv: f64,
    pub worst_corner: String,
}

/// One step of the curve: at this supply current or below, the least noise at tt and at
/// the worst corner, and the candidate of least worst-corner noise.
#[derive(Clone, Debug)]
pub struct Step {
    pub supply_ua: f64,
    pub typical_uv: f64,
    pub worst: Entry,
    pub sizing: Sizing,
    pub area_um2: f64,
}

/// The least-current candidate that meets every rule and the noise row at every corner.
#[derive(Clone, Debug)]
pub struct Met {
    pub entry: Entry,
    pub sizing: Sizing,
    pub judged: Vec<CornerJudgement>,
    pub area_um2: f64,
}

/// A candidate within the supply row that meets the noise row at every corner and misses
/// one other rule alone, with the share of that rule's limit it uses at its worst corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub index: usize,
    pub candidate: Candidate,
    pub supply_ua: f64,
    pub rule: Rule,
    pub used: f64,
    pub corner: String,
    pub figure: f64,
    pub limit: f64,
}

impl Miss {
    fn new(index: usize, candidate: Candidate, judged: &[CornerJudgement], rule: Rule) -> Result<Miss, String> {
        let worst = eq::greatest(judged, |j| j.rules[&rule].used(rule)).ok_or("no corner was judged")?;
        let at = &judged[worst];
        Ok(Miss {
            index,
            candidate,
            supply_ua: at.rules[&Rule::Supply].figure,
            rule,
            used: at.rules[&rule].used(rule),
            corner: at.corner.clone(),
            figure: at.rules[&rule].figure,
            limit: at.rules[&rule].limit,
        })
    }
}

/// Whether `a` comes nearer to meeting its rule than `b`: less of the limit used, then less
/// current, then the earlier place in the grid.
pub fn nearer(a: &Miss, b: &Miss) -> bool {
    a.used
        .total_cmp(&b.used)
        .then(a.supply_ua.total_cmp(&b.supply_ua))
        .then(a.index.cmp(&b.index))
        .is_lt()
}

/// Whether `a` draws less current than `b`: then less of the limit used, then the earlier
/// place in the grid.
pub fn cheaper(a: &Miss, b: &Miss) -> bool {
    a.supply_ua
        .total_cmp(&b.supply_ua)
        .then(a.used.total_cmp(&b.used))
        .then(a.index.cmp(&b.index))
        .is_lt()
}

/// The nearest miss as the report and the sizing check take it.
#[derive(Clone, Debug)]
pub struct Nearest {
    pub miss: Miss,
    pub sizing: Sizing,
    pub judged: Vec<CornerJudgement>,
    pub area_um2: f64,
}

pub struct Study {
    pub grid: Grid,
    pub evaluated: usize,
    pub feasible: usize,
    pub steps: Vec<Step>,
    pub met: Option<Met>,
    /// The same within the area stretch row
    pub met_within_area: Option<Met>,
    /// Candidates within the supply row that meet the noise row at every corner, whatever
    /// their other rules, and how many of them miss each rule
    pub noise_meeting: usize,
    pub missed_by: BTreeMap<Rule, usize>,
    /// For each rule, the candidate of least current within the supply row that meets the
    /// noise row and misses that rule alone
    pub least_missing_one: BTreeMap<Rule, Miss>,
    /// Of every candidate within the supply row that meets the noise row and misses one
    /// rule alone, the one that comes nearest to meeting that rule
    pub nearest: Option<Nearest>,
    /// The least current of a candidate that meets the noise row and every rule but the
    /// supply row
    pub least_over_supply_ua: Option<f64>,
    pub seconds: f64,
}

/// The settings with the study's grid in place of the grid.
pub fn study_settings(settings: &Settings) -> Option<Settings> {
    settings.study_grid().map(|grid| Settings {
        grid,
        ..settings.clone()
    })
}

/// The rules a candidate misses at any corner.
fn missed(judged: &[CornerJudgement]) -> Vec<Rule> {
    RULES
        .into_iter()
        .filter(|rule| judged.iter().any(|j| j.rules[rule].used(*rule) > 1.0))
        .collect()
}

/// The corner of greatest noise, the first of equals.
pub fn worst_noise(judged: &[CornerJudgement]) -> Result<&CornerJudgement, String> {
    eq::greatest(judged, |j| j.noise_uv)
        .map(|index| &judged[index])
        .ok_or_else(|| "no corner was judged".to_string())
}

fn typical_noise(judged: &[CornerJudgement]) -> Result<f64, String> {
    judged
        .iter()
        .find(|j| j.corner == TYPICAL)
        .map(|j| j.noise_uv)
        .ok_or_else(|| format!("the limits file has no corner {TYPICAL}, whose noise the study gives"))
}

/// The entries of a front: for each supply current, the entry of least `noise` at that
/// current, kept when it is lower than every entry at a lower current. Among equal noise
/// the earlier place in the grid wins, and an entry that `drawn` refuses is passed over.
pub fn front(entries: &[Entry], noise: impl Fn(&Entry) -> f64, drawn: &mut impl FnMut(&Entry) -> bool) -> Vec<usize> {
    let mut order: Vec<usize> = (0..entries.len()).collect();
    order.sort_by(|&a, &b| {
        let (x, y) = (&entries[a], &entries[b]);
        x.supply_ua
            .total_cmp(&y.supply_ua)
            .then(noise(x).total_cmp(&noise(y)))
            .then(x.index.cmp(&y.index))
    });
    let mut kept: Vec<usize> = Vec::new();
    let mut level: Option<f64> = None;
    let mut level_done = false;
    for position in order {
        let entry = &entries[position];
        if level != Some(entry.supply_ua) {
            level = Some(entry.supply_ua);
            level_done = false;
        }
        if level_done {
            continue;
        }
        let lower = kept.last().is_none_or(|&last| noise(entry) < noise(&entries[last]));
        if !lower {
            level_done = true;
            continue;
        }
        if drawn(entry) {
            kept.push(position);
            level_done = true;
        }
    }
    kept
}

/// The entry of least supply current whose worst-corner noise is within `limit_uv`. At
/// one current a cell within `area_limit` comes first, then the smaller area, then the
/// earlier place in the grid. An entry whose area `area` cannot give is passed over, and
/// with `within_area` so is a cell above `area_limit`.
pub fn least_meeting(
    entries: &[Entry],
    limit_uv: f64,
    area_limit: f64,
    within_area: bool,
    area: &mut impl FnMut(&Entry) -> Option<f64>,
) -> Option<(usize, f64)> {
    let mut meeting: Vec<usize> = (0..entries.len())
        .filter(|&i| entries[i].worst_uv <= limit_uv)
        .collect();
    meeting.sort_by(|&a, &b| {
        entries[a]
            .supply_ua
            .total_cmp(&entries[b].supply_ua)
            .then(entries[a].index.cmp(&entries[b].index))
    });
    let mut start = 0;
    while start < meeting.len() {
        let supply = entries[meeting[start]].supply_ua;
        let end = meeting[start..]
            .iter()
            .position(|&i| entries[i].supply_ua != supply)
            .map_or(meeting.len(), |offset| start + offset);
        let mut best: Option<(usize, f64)> = None;
        for &position in &meeting[start..end] {
            let Some(found) = area(&entries[position]) else {
                continue;
            };
            if within_area && found > area_limit {
                continue;
            }
            let key = |(p, a): (usize, f64)| (a > area_limit, a, entries[p].index);
            let better = best.is_none_or(|b| {
                let (x, y) = (key((position, found)), key(b));
                x.0.cmp(&y.0).then(x.1.total_cmp(&y.1)).then(x.2.cmp(&y.2)).is_lt()
            });
            if better {
                best = Some((position, found));
            }
        }
        if best.is_some() {
            return best;
        }
        start = end;
    }
    None
}

/// Judges every candidate of the study's grid and builds the curve and the least-current
/// candidate meeting the noise row.
pub(crate) fn run(sizer: &Sizer, kit: &Kit) -> Result<Study, String> {
    let started = Instant::now();
    let (settings, limits) = (sizer.settings, sizer.limits);
    let all = candidates(settings);
    let mut entries = Vec::new();
    let mut noise_meeting = 0;
    let mut missed_by: BTreeMap<Rule, usize> = RULES.iter().map(|rule| (*rule, 0)).collect();
    let mut least_missing_one: BTreeMap<Rule, Miss> = BTreeMap::new();
    let mut nearest: Option<Miss> = None;
    let mut least_over_supply: Option<f64> = None;

    for (index, candidate) in all.iter().enumerate() {
        let judged = sizer.judge(candidate)?;
        let worst = worst_noise(&judged)?;
        let failed = missed(&judged);
        let supply_ua = judged[0].rules[&Rule::Supply].figure;
        if worst.noise_uv <= limits.noise_uv {
            if failed == [Rule::Supply] && least_over_supply.is_none_or(|l| supply_ua < l) {
                least_over_supply = Some(supply_ua);
            }
            if !failed.contains(&Rule::Supply) {
                noise_meeting += 1;
                for rule in &failed {
                    *missed_by.get_mut(rule).unwrap() += 1;
                }
                if let [rule] = failed.as_slice() {
                    let miss = Miss::new(index, *candidate, &judged, *rule)?;
                    if nearest.as_ref().is_none_or(|n| nearer(&miss, n)) {
                        nearest = Some(miss.clone());
                    }
                    match least_missing_one.get(rule) {
                        Some(least) if !cheaper(&miss, least) => {}
                        _ => {
                            least_missing_one.insert(*rule, miss);
                        }
                    }
                }
            }
        }
        if failed.is_empty() {
            entries.push(Entry {
                index,
                candidate: *candidate,
                supply_ua,
                typical_uv: typical_noise(&judged)?,
                worst_uv: worst.noise_uv,
                worst_corner: worst.corner.clone(),
            });
        }
    }

    // Each distinct column is drawn once
    let mut areas: HashMap<String, Option<f64>> = HashMap::new();
    let mut area = |entry: &Entry| -> Option<f64> {
        let sizing = entry.candidate.sizing(settings);
        *areas
            .entry(format!("{sizing:?}"))
            .or_insert_with(|| sizer.area_um2(kit, &sizing).ok())
    };

    let typical = front(&entries, |e| e.typical_uv, &mut |e| area(e).is_some());
    let worst = front(&entries, |e| e.worst_uv, &mut |e| area(e).is_some());
    let mut levels: Vec<f64> = typical.iter().chain(&worst).map(|&i| entries[i].supply_ua).collect();
    levels.sort_by(f64::total_cmp);
    levels.dedup();
    let last_at = |front: &[usize], supply: f64| front.iter().rev().copied().find(|&i| entries[i].supply_ua <= supply);
    let mut steps = Vec::new();
    for supply in levels {
        let (Some(t), Some(w)) = (last_at(&typical, supply), last_at(&worst, supply)) else {
            continue;
        };
        let entry = entries[w].clone();
        let area_um2 = area(&entry).unwrap_or(f64::NAN);
        steps.push(Step {
            supply_ua: supply,
            typical_uv: entries[t].typical_uv,
            sizing: entry.candidate.sizing(settings),
            worst: entry,
            area_um2,
        });
    }

    let area_limit = limits.area_um2 / CHANNELS;
    let mut met_of = |within_area: bool| -> Result<Option<Met>, String> {
        let Some((position, area_um2)) = least_meeting(&entries, limits.noise_uv, area_limit, within_area, &mut area)
        else {
            return Ok(None);
        };
        let entry = entries[position].clone();
        Ok(Some(Met {
            sizing: entry.candidate.sizing(settings),
            judged: sizer.judge(&entry.candidate)?,
            entry,
            area_um2,
        }))
    };
    let met = met_of(false)?;
    let met_within_area = match &met {
        Some(met) if met.area_um2 <= area_limit => Some(met.clone()),
        Some(_) => met_of(true)?,
        None => None,
    };
    let nearest = match nearest {
        Some(miss) => {
            let sizing = miss.candidate.sizing(settings);
            Some(Nearest {
                judged: sizer.judge(&miss.candidate)?,
                area_um2: sizer.area_um2(kit, &sizing).unwrap_or(f64::NAN),
                sizing,
                miss,
            })
        }
        None => None,
    };
    Ok(Study {
        grid: settings.grid.clone(),
        evaluated: all.len(),
        feasible: entries.len(),
        steps,
        met,
        met_within_area,
        noise_meeting,
        missed_by,
        least_missing_one,
        nearest,
        least_over_supply_ua: least_over_supply,
        seconds: started.elapsed().as_secs_f64(),
    })
}

// Output

/// A knob's value to four places at most, as the reports print it.
fn short(value: f64) -> String {
    let text = format!("{value:.4}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn values(list: &[f64]) -> String {
    list.iter().map(|v| short(*v)).collect::<Vec<_>>().join(", ")
}

fn describe(sizing: &Sizing) -> String {
    let s = sizing;
    format!(
        "C1 {} fF, C2 {} fF, follower {}/{} um, ratio {}, n = {}",
        s.hold.c1_ff,
        s.stage2.c2_ff,
        s.follower.w,
        s.follower.l,
        short(s.bias.mirror_ratio),
        s.bias.reference_scale
    )
}

fn area_text(area_um2: f64) -> String {
    if area_um2.is_finite() {
        format!("{area_um2:.0} um2")
    } else {
        "not drawn".to_string()
    }
}

/// The study as `slate size` prints it.
pub fn report(study: &Study, limits: &Limits) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "Noise study, {} candidates of the widened grid, {} meeting every rule, in {:.1} s",
        study.evaluated, study.feasible, study.seconds
    );
    let _ = writeln!(
        out,
        "  {:>9} {:>9} {:>9}  {:<8} candidate",
        "supply uA", "tt uV", "worst uV", "at"
    );
    for step in &study.steps {
        let _ = writeln!(
            out,
            "  {:>9.3} {:>9.1} {:>9.1}  {:<8} {}, {}",
            step.supply_ua,
            step.typical_uv,
            step.worst.worst_uv,
            step.worst.worst_corner,
            describe(&step.sizing),
            area_text(step.area_um2)
        );
    }
    match &study.met {
        Some(met) => {
            let _ = writeln!(
                out,
                "  least current meeting {} uVrms at every corner: {:.3} uA, {}, {}",
                limits.noise_uv,
                met.entry.supply_ua,
                describe(&met.sizing),
                area_text(met.area_um2)
            );
            if let Some(within) = &study.met_within_area {
                let _ = writeln!(
                    out,
                    "  and within the area row: {:.3} uA, {}, {}",
                    within.entry.supply_ua,
                    describe(&within.sizing),
                    area_text(within.area_um2)
                );
            }
        }
        None => {
            let _ = writeln!(
                out,
                "  no candidate meets every rule and {} uVrms at every corner",
                limits.noise_uv
            );
        }
    }
    if let (None, Some(nearest)) = (&study.met, &study.nearest) {
        let _ = writeln!(
            out,
            "  nearest miss, meeting the noise row and missing the {} rule alone: {}, {}, {}",
            nearest.miss.rule.name(),
            miss_text(&nearest.miss),
            describe(&nearest.sizing),
            area_text(nearest.area_um2)
        );
    }
    out
}

fn sizes_table(out: &mut String, sizing: &Sizing) {
    let s = sizing;
    let rows = [
        ("switch NMOS W/L", format!("{}/{} um", s.switch.nmos_w, s.switch.nmos_l)),
        ("switch PMOS W/L", format!("{}/{} um", s.switch.pmos_w, s.switch.pmos_l)),
        ("C1", format!("{} fF", s.hold.c1_ff)),
        ("follower W/L", format!("{}/{} um", s.follower.w, s.follower.l)),
        ("load W/L", format!("{}/{} um", s.load.w, s.load.l)),
        ("C2", format!("{} fF", s.stage2.c2_ff)),
        ("mirror ratio", short(s.bias.mirror_ratio)),
        ("follower current", format!("{:.1} nA", s.follower_current_na())),
        ("reference scale n", format!("{}", s.bias.reference_scale)),
    ];
    let _ = writeln!(out, ".. list-table::\n   :header-rows: 1\n\n   * - Knob\n     - Value");
    for (name, value) in rows {
        let _ = writeln!(out, "   * - {name}\n     - {value}");
    }
    let _ = writeln!(out);
}

/// The study's section of doc/sizing.rst, which names the inputs of the run in `sources`.
/// It names the curve and the plot where `make sizing` writes them.
pub fn report_rst(study: &Study, settings: &Settings, limits: &Limits, sources: &str) -> String {
    let mut out = String::new();
    let curve = CURVE_PATH;
    let area_limit = limits.area_um2 / CHANNELS;
    let _ = writeln!(out, "Noise study\n-----------\n");
    let _ = writeln!(
        out,
        "The noise study looks for the least supply current at which every corner meets\n\
         the noise stretch row of {} uVrms. It widens four knobs in the ``[study]`` section of\n\
         ``data/sizer.toml``: C1 and C2, which set the kT/C noise, the follower's width, which\n\
         keeps its source-gate voltage and the load's headroom in hand at a higher current, and\n\
         the mirror ratio, which buys the current that a larger C2 needs to settle. Every\n\
         candidate of the widened grid is judged with the rules, margins and figures above, and\n\
         the noise is the sizer's predicted figure. The search that chose the design does not\n\
         read this grid.",
        limits.noise_uv
    );
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        ".. list-table::\n   :header-rows: 1\n\n   * - Knob\n     - Grid\n     - Study"
    );
    let g = &settings.grid;
    let s = &study.grid;
    for (name, own, wide) in [
        ("C1, fF", &g.c1_ff, &s.c1_ff),
        ("C2, fF", &g.c2_ff, &s.c2_ff),
        ("follower W, um", &g.follower_w, &s.follower_w),
        ("mirror ratio", &g.mirror_ratio, &s.mirror_ratio),
    ] {
        let _ = writeln!(out, "   * - {name}\n     - {}\n     - {}", values(own), values(wide));
    }
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        "``slate size`` judged {} candidates of the widened grid and {} of them met every rule.\n\
         For each supply current at which the least noise falls, the table gives the least\n\
         noise of a candidate meeting every rule at that current or below, at tt and at the\n\
         worst corner, and the sizes and channel area of the candidate with the least noise\n\
         at its worst corner.",
        study.evaluated, study.feasible
    );
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        "This section is generated with the rest of the page by ``slate size`` (make sizing)\n\
         from {sources}. The same run writes the curve to ``{curve}``, and the plot below is\n\
         drawn from it."
    );
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        ".. list-table::\n   :header-rows: 1\n\n   * - Supply\n     - Noise at tt\n     - Noise at the worst corner\n     - Candidate\n     - Area"
    );
    for step in &study.steps {
        let _ = writeln!(
            out,
            "   * - {:.3} uA\n     - {:.1} uVrms\n     - {:.1} uVrms at {}\n     - {}\n     - {}",
            step.supply_ua,
            step.typical_uv,
            step.worst.worst_uv,
            step.worst.worst_corner,
            describe(&step.sizing),
            area_text(step.area_um2)
        );
    }
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        ".. figure:: {PLOT}\n\n   Least supply current against predicted noise, at tt and at the worst corner.\n   \
         Drawn from ``{curve}`` by ``python -m benches.design.noise_study`` (make sizing)."
    );
    let _ = writeln!(out);

    match &study.met {
        Some(met) => {
            let (pedestal, at) = worst_pedestal(&met.judged);
            let fits = if met.area_um2 <= area_limit { "within" } else { "above" };
            let _ = writeln!(
                out,
                "The least supply current at which every corner meets {} uVrms is {:.3} uA, with\n\
                 the sizes below. Its noise is highest at {}, {:.3} uVrms. Its channel area is\n\
                 {:.0} um2, {fits} the stretch row's {:.0} um2, and its predicted pedestal is\n\
                 {pedestal:.4} mV at {at} against {} mV. It is written to ``data/noise_sizing.toml``,\n\
                 which ``make sizing-check SIZING=data/noise_sizing.toml`` simulates.",
                limits.noise_uv,
                met.entry.supply_ua,
                met.entry.worst_corner,
                met.entry.worst_uv,
                met.area_um2,
                area_limit,
                limits.pedestal_mv
            );
            let _ = writeln!(out);
            sizes_table(&mut out, &met.sizing);
            corners_table(&mut out, &met.judged);
            match &study.met_within_area {
                Some(within) if within.area_um2 < met.area_um2 => {
                    let _ = writeln!(
                        out,
                        "Within the area stretch row the least current meeting the noise row is {:.3} uA,\n\
                         with {}, {:.1} uVrms at {} and a channel area of {:.0} um2.",
                        within.entry.supply_ua,
                        describe(&within.sizing),
                        within.entry.worst_uv,
                        within.entry.worst_corner,
                        within.area_um2
                    );
                }
                Some(_) => {}
                None => {
                    let _ = writeln!(
                        out,
                        "No candidate of the widened grid within the area stretch row meets the noise row\n\
                         and every rule."
                    );
                }
            }
            let _ = writeln!(out);
        }
        None => out.push_str(&blocked_text(study, limits)),
    }
    out
}

fn miss_text(miss: &Miss) -> String {
    let unit = miss.rule.unit();
    format!(
        "{:.3} uA, {:.4} {unit} against {:.4} {unit} at {}",
        miss.supply_ua, miss.figure, miss.limit, miss.corner
    )
}

/// Noise, pedestal, rise and headroom of a candidate at every corner.
fn corners_table(out: &mut String, judged: &[CornerJudgement]) {
    let _ = writeln!(
        out,
        ".. list-table::\n   :header-rows: 1\n\n   * - Corner\n     - Noise\n     - Pedestal\n     - Full-span rise\n     - Load headroom"
    );
    for j in judged {
        let _ = writeln!(
            out,
            "   * - {}\n     - {:.1} uVrms\n     - {:.4} mV\n     - {:.1} ns\n     - {:.4} V",
            j.corner,
            j.noise_uv,
            j.rules[&Rule::Pedestal].figure,
            j.rules[&Rule::Rise].figure,
            j.rules[&Rule::Headroom].figure
        );
    }
    let _ = writeln!(out);
}

/// The worst pedestal figure with its margins, and its corner.
fn worst_pedestal(judged: &[CornerJudgement]) -> (f64, &str) {
    let index = eq::greatest(judged, |j| j.rules[&Rule::Pedestal].figure).unwrap_or(0);
    (
        judged[index].rules[&Rule::Pedestal].figure,
        judged[index].corner.as_str(),
    )
}

/// Why no candidate meets the noise row within the supply row, and the nearest miss.
fn blocked_text(study: &Study, limits: &Limits) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "No candidate of the widened grid meets every rule and {} uVrms at every corner within\n\
         the supply row of {} uA. {} candidates within the supply row meet the noise row at\n\
         every corner, and each of them misses at least one other rule. The table counts them\n\
         by rule, and gives the least current of those that miss the rule alone, with their\n\
         figure at the worst corner.",
        limits.noise_uv, limits.supply_ua, study.noise_meeting
    );
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        ".. list-table::\n   :header-rows: 1\n\n   * - Rule\n     - Candidates missing it\n     - Least current of those missing it alone"
    );
    for (rule, count) in study.missed_by.iter().filter(|(_, count)| **count > 0) {
        let alone = study.least_missing_one.get(rule).map_or("none".to_string(), miss_text);
        let _ = writeln!(out, "   * - {}\n     - {count}\n     - {alone}", rule.name());
    }
    let _ = writeln!(out);
    let over = study.least_over_supply_ua.map_or(
        "No candidate of the widened grid meets the noise row and every rule but the supply row,\n\
         so more current alone does not reach the row either."
            .to_string(),
        |least| {
            format!(
                "The least current of a candidate that meets the noise row and every rule but the\n\
                 supply row is {least:.3} uA."
            )
        },
    );
    let _ = writeln!(out, "{over}");
    let _ = writeln!(out);

    if let Some(nearest) = &study.nearest {
        let miss = &nearest.miss;
        let (pedestal, at) = worst_pedestal(&nearest.judged);
        let _ = writeln!(
            out,
            "Of the candidates that miss one rule alone, the one that comes nearest to it draws\n\
             {:.3} uA and misses the {} rule with {:.4} {unit} against {:.4} {unit} at {}. It has\n\
             the sizes below, a channel area of {} and a predicted pedestal of {:.4} mV at {at}.\n\
             It is written to ``data/noise_sizing.toml``, so that\n\
             ``make sizing-check SIZING=data/noise_sizing.toml`` can show at schematic level what\n\
             the missed rule costs.",
            miss.supply_ua,
            miss.rule.name(),
            miss.figure,
            miss.limit,
            miss.corner,
            area_text(nearest.area_um2),
            pedestal,
            unit = miss.rule.unit()
        );
        let _ = writeln!(out);
        sizes_table(&mut out, &nearest.sizing);
        corners_table(&mut out, &nearest.judged);
    }
    out
}

/// The study's sizing as data/noise_sizing.toml holds it: the least current meeting the
/// noise row, or else the nearest miss, which its header names.
pub fn sizing_file(study: &Study, sources: &str) -> Option<String> {
    let sources = format!("the noise study of {sources}");
    if let Some(met) = &study.met {
        return Some(sizing_text(&met.sizing, &sources));
    }
    let nearest = study.nearest.as_ref()?;
    let text = sizing_text(&nearest.sizing, &sources);
    let (first, rest) = text.split_once('\n').unwrap_or((&text, ""));
    let miss = &nearest.miss;
    let unit = miss.rule.unit();
    Some(format!(
        "{first}\n# No candidate meets every rule and the noise row. This is the nearest miss, which\n\
         # meets the noise row at every corner and misses the {} rule alone, with {:.4} {unit}\n\
         # against {:.4} {unit} at {}.\n{rest}",
        miss.rule.name(),
        miss.figure,
        miss.limit,
        miss.corner
    ))
}

/// The curve and the noise-meeting candidate as data/noise_study.toml holds them.
pub fn curve_text(study: &Study, limits: &Limits, sources: &str) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "# Generated by `slate size` from {sources}. Do not edit; run `make sizing`.\n\
         # The noise study's curve: at each supply current, the least predicted noise of a\n\
         # candidate of the widened grid that meets every rule at that current or below, at tt\n\
         # and at the worst corner. benches.design.noise_study draws it."
    );
    let _ = writeln!(out);
    let _ = writeln!(out, "noise_limit_uv = {}", float(limits.noise_uv));
    let _ = writeln!(out, "supply_limit_ua = {}", float(limits.supply_ua));
    let _ = writeln!(out, "candidates = {}", study.evaluated);
    let _ = writeln!(out, "feasible = {}", study.feasible);
    for step in &study.steps {
        let s = &step.sizing;
        let _ = writeln!(out);
        let _ = writeln!(out, "[[step]]");
        let _ = writeln!(out, "supply_ua = {}", float(round(step.supply_ua, 6)));
        let _ = writeln!(out, "typical_uv = {}", float(round(step.typical_uv, 2)));
        let _ = writeln!(out, "worst_uv = {}", float(round(step.worst.worst_uv, 2)));
        let _ = writeln!(out, "worst_corner = \"{}\"", step.worst.worst_corner);
        let _ = writeln!(out, "c1_ff = {}", float(s.hold.c1_ff));
        let _ = writeln!(out, "c2_ff = {}", float(s.stage2.c2_ff));
        let _ = writeln!(out, "follower_w = {}", float(s.follower.w));
        let _ = writeln!(out, "follower_l = {}", float(s.follower.l));
        let _ = writeln!(out, "mirror_ratio = {}", float(s.bias.mirror_ratio));
        let _ = writeln!(out, "reference_scale = {}", s.bias.reference_scale);
    }
    if let Some(met) = &study.met {
        let _ = writeln!(out);
        let _ = writeln!(out, "# The least current meeting the noise row at every corner");
        let _ = writeln!(out, "[met]");
        let _ = writeln!(out, "supply_ua = {}", float(round(met.entry.supply_ua, 6)));
        let _ = writeln!(out, "typical_uv = {}", float(round(met.entry.typical_uv, 2)));
        let _ = writeln!(out, "worst_uv = {}", float(round(met.entry.worst_uv, 2)));
        let _ = writeln!(out, "worst_corner = \"{}\"", met.entry.worst_corner);
        let _ = writeln!(out, "area_um2 = {}", float(round(met.area_um2, 1)));
    }
    if let (None, Some(nearest)) = (&study.met, &study.nearest) {
        let worst = worst_noise(&nearest.judged).ok();
        let _ = writeln!(out);
        let _ = writeln!(
            out,
            "# The nearest miss, which meets the noise row and misses one rule alone"
        );
        let _ = writeln!(out, "[nearest]");
        let _ = writeln!(out, "supply_ua = {}", float(round(nearest.miss.supply_ua, 6)));
        if let Some(worst) = worst {
            let _ = writeln!(out, "worst_uv = {}", float(round(worst.noise_uv, 2)));
            let _ = writeln!(out, "worst_corner = \"{}\"", worst.corner);
        }
        let _ = writeln!(out, "rule = \"{}\"", nearest.miss.rule.name());
    }
    out
}

fn round(value: f64, places: i32) -> f64 {
    let scale = 10f64.powi(places);
    (value * scale).round() / scale
}

fn float(value: f64) -> String {
    let text = format!("{value}");
    if text.contains('.') || text.contains('e') {
        text
    } else {
        format!("{text}.0")
    }
}

#[cfg(test)]
mod tests {
    use std::path::{Path, PathBuf};

    use super::*;
    use crate::devices::Devices;
    use crate::kit::KIT_NAME;
    use crate::sizer::{Accuracy, BASE};

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    fn entry(index: usize, supply_ua: f64, worst_uv: f64) -> Entry {
        Entry {
            index,
            candidate: Candidate { c1: index, ..BASE },
            supply_ua,
            typical_uv: worst_uv * 0.8,
            worst_uv,
            worst_corner: "ff_hot".to_string(),
        }
    }

    fn drawn(_: &Entry) -> bool {
        true
    }

    #[test]
    fn the_front_keeps_the_least_noise_at_each_current_in_either_order() {
        let (low, high) = (entry(1, 6.2, 350.0), entry(2, 6.2, 420.0));
        for list in [vec![low.clone(), high.clone()], vec![high.clone(), low.clone()]] {
            let kept = front(&list, |e| e.worst_uv, &mut drawn);
            assert_eq!(kept.len(), 1);
            assert_eq!(list[kept[0]].worst_uv, 350.0);
        }
    }

    #[test]
    fn the_front_drops_a_higher_current_that_is_no_quieter() {
        let list = vec![entry(3, 8.2, 350.0), entry(1, 6.2, 350.0), entry(2, 10.2, 349.9)];
        let kept: Vec<usize> = front(&list, |e| e.worst_uv, &mut drawn)
            .iter()
            .map(|&i| list[i].index)
            .collect();
        assert_eq!(kept, vec![1, 2]);
    }

    #[test]
    fn the_front_passes_over_a_column_that_cannot_be_drawn() {
        // 355 uV is kept because the quieter column at 6.2 uA cannot be drawn
        let list = vec![entry(1, 6.2, 350.0), entry(2, 6.2, 360.0), entry(3, 8.2, 355.0)];
        let kept: Vec<usize> = front(&list, |e| e.worst_uv, &mut |e: &Entry| e.index != 1)
            .iter()
            .map(|&i| list[i].index)
            .collect();
        assert_eq!(kept, vec![2, 3]);
    }

    #[test]
    fn a_noise_just_past_the_limit_is_not_met() {
        let limit = 300.0;
        let mut area = |_: &Entry| Some(1000.0);
        let past = vec![entry(1, 6.2, limit * (1.0 + 1e-9))];
        assert_eq!(least_meeting(&past, limit, 3000.0, false, &mut area), None);
        let inside = vec![entry(1, 6.2, limit)];
        assert_eq!(
            least_meeting(&inside, limit, 3000.0, false, &mut area),
            Some((0, 1000.0))
        );
    }

    #[test]
    fn the_least_current_meeting_the_row_wins_in_either_order() {
        let (low, high) = (entry(1, 8.2, 290.0), entry(2, 10.2, 280.0));
        for list in [vec![low.clone(), high.clone()], vec![high.clone(), low.clone()]] {
            let (position, _) = least_meeting(&list, 300.0, 3000.0, false, &mut |_: &Entry| Some(1000.0)).unwrap();
            assert_eq!(list[position].supply_ua, 8.2);
        }
    }

    #[test]
    fn at_one_current_the_cell_within_the_area_row_then_the_smaller_wins() {
        let areas = |e: &Entry| match e.index {
            1 => Some(3100.0),
            2 => Some(2900.0),
            3 => Some(2500.0),
            _ => None,
        };
        for list in [
            vec![entry(1, 8.2, 290.0), entry(2, 8.2, 290.0)],
            vec![entry(2, 8.2, 290.0), entry(1, 8.2, 290.0)],
        ] {
            let (position, area) = least_meeting(&list, 300.0, 3000.0, false, &mut |e: &Entry| areas(e)).unwrap();
            assert_eq!((list[position].index, area), (2, 2900.0));
        }
        for list in [
            vec![entry(2, 8.2, 290.0), entry(3, 8.2, 295.0)],
            vec![entry(3, 8.2, 295.0), entry(2, 8.2, 290.0)],
        ] {
            let (position, _) = least_meeting(&list, 300.0, 3000.0, false, &mut |e: &Entry| areas(e)).unwrap();
            assert_eq!(list[position].index, 3);
        }
        // A column that cannot be drawn is passed over, to the next current if need be
        let list = vec![entry(4, 8.2, 290.0), entry(2, 10.2, 290.0)];
        let (position, _) = least_meeting(&list, 300.0, 3000.0, false, &mut |e: &Entry| areas(e)).unwrap();
        assert_eq!(list[position].index, 2);
        assert_eq!(
            least_meeting(&[entry(4, 8.2, 290.0)], 300.0, 3000.0, false, &mut |e: &Entry| areas(e)),
            None
        );
    }

    #[test]
    fn within_the_area_row_a_larger_cell_is_passed_over_to_a_higher_current() {
        let areas = |e: &Entry| Some(if e.index == 1 { 3000.0 * (1.0 + 1e-9) } else { 3000.0 });
        for list in [
            vec![entry(1, 8.2, 290.0), entry(2, 10.2, 290.0)],
            vec![entry(2, 10.2, 290.0), entry(1, 8.2, 290.0)],
        ] {
            let (anywhere, _) = least_meeting(&list, 300.0, 3000.0, false, &mut |e: &Entry| areas(e)).unwrap();
            assert_eq!(list[anywhere].index, 1);
            let (within, area) = least_meeting(&list, 300.0, 3000.0, true, &mut |e: &Entry| areas(e)).unwrap();
            assert_eq!((list[within].index, area), (2, 3000.0));
        }
    }

    fn miss(index: usize, supply_ua: f64, used: f64) -> Miss {
        Miss {
            index,
            candidate: BASE,
            supply_ua,
            rule: Rule::Rise,
            used,
            corner: "ss_hot".to_string(),
            figure: 400.0 * used,
            limit: 400.0,
        }
    }

    #[test]
    fn the_nearer_and_the_cheaper_miss_win_in_either_order() {
        let (near, far) = (miss(2, 9.8, 1.01), miss(1, 8.2, 1.2));
        assert!(nearer(&near, &far) && !nearer(&far, &near));
        assert!(cheaper(&far, &near) && !cheaper(&near, &far));
        // At equal use the lower current, and at equal current the smaller use
        let (low, high) = (miss(2, 8.2, 1.01), miss(1, 9.8, 1.01));
        assert!(nearer(&low, &high) && !nearer(&high, &low));
        let (less, more) = (miss(2, 8.2, 1.01), miss(1, 8.2, 1.02));
        assert!(cheaper(&less, &more) && !cheaper(&more, &less));
    }

    struct Inputs {
        settings: Settings,
        limits: Limits,
        devices: Devices,
        accuracy: Accuracy,
        corners: Vec<String>,
    }

    fn inputs(settings: &str) -> Inputs {
        Inputs {
            settings: Settings::read(&case(settings)).unwrap(),
            limits: Limits::read(&case("sizer_limits.toml")).unwrap(),
            devices: Devices::read(&case("devices_fixture.toml")).unwrap(),
            accuracy: Accuracy::read(&case("sizer_accuracy.toml")).unwrap(),
            corners: vec!["tt".to_string(), "ff_cold".to_string()],
        }
    }

    impl Inputs {
        fn study(&self) -> Result<Study, String> {
            let wide = study_settings(&self.settings).expect("the settings hold a study");
            let sizer = Sizer::new(&wide, &self.limits, &self.devices, &self.accuracy, &self.corners, 1.5)?;
            run(&sizer, &Kit::from_env(KIT_NAME).unwrap())
        }
    }

    #[test]
    fn the_worst_noise_is_found_in_either_order() {
        let inputs = inputs("sizer_settings_study.toml");
        let sizer = Sizer::new(
            &inputs.settings,
            &inputs.limits,
            &inputs.devices,
            &inputs.accuracy,
            &inputs.corners,
            1.5,
        )
        .unwrap();
        let mut judged = sizer.judge(&BASE).unwrap();
        judged[0].noise_uv = 410.0;
        judged[1].noise_uv = 380.0;
        assert_eq!(worst_noise(&judged).unwrap().corner, "tt");
        judged.reverse();
        assert_eq!(worst_noise(&judged).unwrap().corner, "tt");
        assert!(worst_noise(&[]).is_err());
        judged.retain(|j| j.corner != TYPICAL);
        assert!(typical_noise(&judged).unwrap_err().contains("no corner tt"));
    }

    #[test]
    fn the_study_holds_the_search_and_its_curve_falls() {
        // Without the headroom rule the test grid's curve has more than one step
        let mut inputs = inputs("sizer_settings_study.toml");
        inputs.settings.headroom.load_v = 0.0;
        let study = inputs.study().unwrap();
        assert_eq!(study.evaluated, 4 * 4 * 4 * 3);
        assert!(study.steps.len() >= 2, "{} steps", study.steps.len());

        // The curve starts at the least current of any candidate meeting every rule
        let wide = study_settings(&inputs.settings).unwrap();
        let sizer = Sizer::new(
            &wide,
            &inputs.limits,
            &inputs.devices,
            &inputs.accuracy,
            &inputs.corners,
            1.5,
        )
        .unwrap();
        let least = candidates(&wide)
            .iter()
            .map(|c| sizer.judge(c).unwrap())
            .filter(|judged| missed(judged).is_empty())
            .map(|judged| judged[0].rules[&Rule::Supply].figure)
            .fold(f64::INFINITY, f64::min);
        assert_eq!(study.steps[0].supply_ua, least);
        for pair in study.steps.windows(2) {
            assert!(pair[1].supply_ua > pair[0].supply_ua);
            assert!(pair[1].worst.worst_uv <= pair[0].worst.worst_uv);
            assert!(pair[1].typical_uv <= pair[0].typical_uv);
            assert!(pair[1].worst.worst_uv < pair[0].worst.worst_uv || pair[1].typical_uv < pair[0].typical_uv);
        }
        for step in &study.steps {
            assert!(step.supply_ua <= inputs.limits.supply_ua);
            assert!(step.worst.supply_ua <= step.supply_ua);
        }
    }

    #[test]
    fn the_row_is_met_just_inside_the_least_noise_and_not_just_past_it() {
        let mut inputs = inputs("sizer_settings_study.toml");
        let least = inputs.study().unwrap().steps.last().unwrap().worst.worst_uv;
        inputs.limits.noise_uv = least * (1.0 + 1e-9);
        let met = inputs.study().unwrap().met.expect("the row is met at the least noise");
        assert!((met.entry.worst_uv - least).abs() < 1e-9);
        assert!(met.judged.iter().all(|j| j.noise_uv <= inputs.limits.noise_uv));
        assert!(met.area_um2.is_finite());

        inputs.limits.noise_uv = least * (1.0 - 1e-9);
        let study = inputs.study().unwrap();
        assert!(study.met.is_none() && study.met_within_area.is_none());
        let text = report_rst(&study, &inputs.settings, &inputs.limits, "the test");
        assert!(
            text.contains("No candidate of the widened grid meets every rule"),
            "{text}"
        );
    }

    #[test]
    fn without_a_candidate_meeting_the_row_the_nearest_miss_is_written() {
        let mut inputs = inputs("sizer_settings_study.toml");
        let least = inputs.study().unwrap().steps.last().unwrap().worst.worst_uv;
        inputs.limits.noise_uv = least * (1.0 - 1e-9);
        let study = inputs.study().unwrap();
        assert!(study.met.is_none());
        let nearest = study.nearest.as_ref().expect("a candidate misses one rule alone");
        assert!(nearest.miss.used > 1.0);
        assert!(nearest.judged.iter().all(|j| j.noise_uv <= inputs.limits.noise_uv));
        for (rule, least) in &study.least_missing_one {
            assert_eq!(least.rule, *rule);
            assert!(!nearer(least, &nearest.miss) || least == &nearest.miss);
        }
        let text = sizing_file(&study, "the test").unwrap();
        assert!(text.contains("This is the nearest miss"), "{text}");
        assert!(
            text.contains(&format!("misses the {} rule alone", nearest.miss.rule.name())),
            "{text}"
        );
        let back: Sizing = toml::from_str(&text).unwrap();
        assert_eq!(back, nearest.sizing);
    }

    #[test]
    fn a_study_that_leaves_out_a_grid_value_is_refused() {
        let error = Settings::read(&case("sizer_settings_study_narrow.toml")).unwrap_err();
        assert!(error.contains("study.c2_ff leaves out the grid's value 40"), "{error}");
        let mut settings = Settings::read(&case("sizer_settings_study.toml")).unwrap();
        settings.study.as_mut().unwrap().mirror_ratio = vec![3.0, 2.0];
        assert!(settings.check().unwrap_err().contains("not in rising order"));
    }

    #[test]
    fn a_study_size_without_device_figures_is_refused() {
        let mut inputs = inputs("sizer_settings_study.toml");
        inputs.settings.study.as_mut().unwrap().follower_w = vec![4.0, 8.0];
        let error = inputs.study().err().unwrap();
        assert!(
            error.contains("the figures of follower were taken at 4/1 um, not 8/1 um"),
            "{error}"
        );
    }
}
