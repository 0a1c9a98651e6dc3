//! Settings of `slate size`: the grid it searches, the margins it keeps and the shares
//! of the limits it holds back. The limits themselves are read from the limits file.

use std::fs;
use std::path::Path;

use serde::Deserialize;

pub const DEFAULT_PATH: &str = "data/sizer.toml";

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Settings {
    pub fixed: Fixed,
    pub grid: Grid,
    pub margin: Margins,
    pub droop: DroopSettings,
    pub startup: StartupSettings,
    pub node: NodeSettings,
    pub inl: InlSettings,
    pub noise: NoiseSettings,
    pub headroom: HeadroomSettings,
    #[serde(default)]
    pub study: Option<StudyGrid>,
}

/// What the sizer does not choose.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Fixed {
    /// Reference current into `ibias`, nA.
    pub ibias_na: f64,
    /// Load on each stage-2 output, fF.
    pub load_ff: f64,
}

/// The values of each knob, um, fF or a plain number.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub nmos_w: Vec<f64>,
    pub nmos_l: Vec<f64>,
    pub pmos_w: Vec<f64>,
    pub pmos_l: Vec<f64>,
    pub c1_ff: Vec<f64>,
    pub stage2_switch_w: Vec<f64>,
    pub stage2_switch_l: Vec<f64>,
    pub dummy_w: Vec<f64>,
    pub dummy_l: Vec<f64>,
    pub c2_ff: Vec<f64>,
    pub follower_w: Vec<f64>,
    pub follower_l: Vec<f64>,
    pub load_w: Vec<f64>,
    pub load_l: Vec<f64>,
    pub mirror_ratio: Vec<f64>,
    pub reference_scale: Vec<u32>,
}

/// Factors by which each first-order figure is made worse before it is held to its
/// limit. Each is at least the `least_margin` of its figures in data/accuracy.toml.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Margins {
    pub ron_c: f64,
    pub pedestal_stage1: f64,
    pub stage2_step: f64,
    pub droop: f64,
    pub follower_settle: f64,
    pub startup: f64,
    pub noise: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct DroopSettings {
    /// Part of the droop row held back for coupling from a moving follower output, mV.
    pub feedthrough_mv: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct StartupSettings {
    /// Most frames from discharged hold nodes until every output has settled.
    pub frame_limit: u32,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct NodeSettings {
    /// Wiring on the stage-2 node, fF.
    pub wiring_ff: f64,
    /// Capacitance of the follower output itself, fF.
    pub follower_ff: f64,
    /// Junction of the follower's n-well to the substrate, on the follower output, fF.
    pub well_ff: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct InlSettings {
    /// Bow of the follower across the span, which the equations do not model, mV.
    pub follower_mv: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct NoiseSettings {
    /// Channel noise factor of the follower and its load.
    pub gamma: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct HeadroomSettings {
    /// Least source-drain voltage left across the load above its saturation voltage at
    /// the top of the span, V.
    pub load_v: f64,
}

/// The knobs that the noise study widens, each a whole list that holds the grid's own
/// values and larger ones. The search that chooses the design never reads it.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct StudyGrid {
    pub c1_ff: Vec<f64>,
    pub c2_ff: Vec<f64>,
    pub follower_w: Vec<f64>,
    pub mirror_ratio: Vec<f64>,
}

impl Settings {
    pub fn read(path: &Path) -> Result<Settings, String> {
        let text =
            fs::read_to_string(path).map_err(|e| format!("cannot read sizer settings {}: {e}", path.display()))?;
        let settings: Settings =
            toml::from_str(&text).map_err(|e| format!("cannot parse sizer settings {}: {e}", path.display()))?;
        settings.check().map_err(|e| format!("{}: {e}", path.display()))?;
        Ok(settings)
    }

    pub fn check(&self) -> Result<(), String> {
        let g = &self.grid;
        let knobs: [(&str, &Vec<f64>); 15] = [
            ("nmos_w", &g.nmos_w),
            ("nmos_l", &g.nmos_l),
            ("pmos_w", &g.pmos_w),
            ("pmos_l", &g.pmos_l),
            ("c1_ff", &g.c1_ff),
            ("stage2_switch_w", &g.stage2_switch_w),
            ("stage2_switch_l", &g.stage2_switch_l),
            ("dummy_w", &g.dummy_w),
            ("dummy_l", &g.dummy_l),
            ("c2_ff", &g.c2_ff),
            ("follower_w", &g.follower_w),
            ("follower_l", &g.follower_l),
            ("load_w", &g.load_w),
            ("load_l", &g.load_l),
            ("mirror_ratio", &g.mirror_ratio),
        ];
        for (name, values) in knobs {
            if values.is_empty() {
                return Err(format!("grid.{name} has no value"));
            }
            if values.iter().any(|v| !(v.is_finite() && *v > 0.0)) {
                return Err(format!(
                    "grid.{name} = {values:?} holds a value that is not a positive number"
                ));
            }
            if values.windows(2).any(|pair| pair[1] <= pair[0]) {
                return Err(format!("grid.{name} = {values:?} is not in rising order"));
            }
        }
        let scales = &g.reference_scale;
        if scales.is_empty() || scales.contains(&0) || scales.windows(2).any(|pair| pair[1] <= pair[0]) {
            return Err(format!(
                "grid.reference_scale = {scales:?} must be whole numbers from 1 up in rising order"
            ));
        }

        let m = &self.margin;
        for (name, value) in [
            ("ron_c", m.ron_c),
            ("pedestal_stage1", m.pedestal_stage1),
            ("stage2_step", m.stage2_step),
            ("droop", m.droop),
            ("follower_settle", m.follower_settle),
            ("startup", m.startup),
            ("noise", m.noise),
        ] {
            if !(value.is_finite() && value >= 1.0) {
                return Err(format!("margin.{name} = {value} must be a factor of at least 1"));
            }
        }
        for (name, value) in [
            ("fixed.ibias_na", self.fixed.ibias_na),
            ("fixed.load_ff", self.fixed.load_ff),
        ] {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!("{name} = {value} must be a positive number"));
            }
        }
        for (name, value) in [
            ("droop.feedthrough_mv", self.droop.feedthrough_mv),
            ("node.wiring_ff", self.node.wiring_ff),
            ("node.follower_ff", self.node.follower_ff),
            ("node.well_ff", self.node.well_ff),
            ("inl.follower_mv", self.inl.follower_mv),
            ("headroom.load_v", self.headroom.load_v),
        ] {
            if !(value.is_finite() && value >= 0.0) {
                return Err(format!("{name} = {value} must be a number from 0 up"));
            }
        }
        if !(self.noise.gamma.is_finite() && self.noise.gamma > 0.0) {
            return Err(format!("noise.gamma = {} must be a positive number", self.noise.gamma));
        }
        if self.startup.frame_limit == 0 {
            return Err("startup.frame_limit must be at least one frame".to_string());
        }
        if let Some(study) = &self.study {
            study.check(g)?;
        }
        Ok(())
    }

    /// The grid with the study's knobs in place of its own, when there is a study.
    pub fn study_grid(&self) -> Option<Grid> {
        self.study.as_ref().map(|study| Grid {
            c1_ff: study.c1_ff.clone(),
            c2_ff: study.c2_ff.clone(),
            follower_w: study.follower_w.clone(),
            mirror_ratio: study.mirror_ratio.clone(),
            ..self.grid.clone()
        })
    }

    /// Every (w, l) of a device's two knobs.
    pub fn sizes(widths: &[f64], lengths: &[f64]) -> Vec<(f64, f64)> {
        widths
            .iter()
            .flat_map(|&w| lengths.iter().map(move |&l| (w, l)))
            .collect()
    }
}

impl StudyGrid {
    /// Refuses a knob that is not a rising list of positive numbers, and one that leaves
    /// out a value of the grid, so that the study's grid holds every candidate of the search.
    fn check(&self, grid: &Grid) -> Result<(), String> {
        let knobs: [(&str, &Vec<f64>, &Vec<f64>); 4] = [
            ("c1_ff", &self.c1_ff, &grid.c1_ff),
            ("c2_ff", &self.c2_ff, &grid.c2_ff),
            ("follower_w", &self.follower_w, &grid.follower_w),
            ("mirror_ratio", &self.mirror_ratio, &grid.mirror_ratio),
        ];
        for (name, values, own) in knobs {
            if values.is_empty() || values.iter().any(|v| !(v.is_finite() && *v > 0.0)) {
                return Err(format!("study.{name} = {values:?} must hold positive numbers"));
            }
            if values.windows(2).any(|pair| pair[1] <= pair[0]) {
                return Err(format!("study.{name} = {values:?} is not in rising order"));
            }
            if let Some(missing) = own.iter().find(|v| !values.iter().any(|x| (x - *v).abs() < 1e-9)) {
                return Err(format!("study.{name} leaves out the grid's value {missing}"));
            }
        }
        Ok(())
    }
}
