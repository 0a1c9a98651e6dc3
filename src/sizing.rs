//! The device sizes that the netlister and the layout generator both read.

use std::fmt;
use std::fs;
use std::path::Path;

use serde::Deserialize;

use crate::kit::Kit;

pub const DEFAULT_PATH: &str = "data/sizing.toml";

/// The hold capacitor is drawn 1.5 times as wide as it is tall, so that it spans the
/// row of devices beneath it without making the cell tall.
pub const MIM_ASPECT: f64 = 1.5;

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    pub switch: Switch,
    pub hold: Hold,
    pub follower: Device,
    pub load: Device,
    pub stage2: Stage2,
    pub bias: Bias,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Stage2 {
    pub switch_w: f64,
    pub switch_l: f64,
    /// Compensation dummy on the hold node, gated by xfer.
    pub dummy_w: f64,
    pub dummy_l: f64,
    pub c2_ff: f64,
    pub load_ff: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Bias {
    pub ibias_na: f64,
    pub mirror_ratio: f64,
    /// The reference followers and their loads are drawn at 1/n of the signal widths.
    pub reference_scale: u32,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Switch {
    pub nmos_w: f64,
    pub nmos_l: f64,
    pub pmos_w: f64,
    pub pmos_l: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Hold {
    pub c1_ff: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub w: f64,
    pub l: f64,
}

#[derive(Debug, PartialEq)]
pub struct SizingError(pub String);

impl fmt::Display for SizingError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for SizingError {}

/// Width and length of a MIM capacitor, in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MimSize {
    pub w: i64,
    pub l: i64,
}

/// One transistor's drawn size in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MosSize {
    pub w: i64,
    pub l: i64,
}

impl Sizing {
    pub fn read(path: &Path, kit: &Kit) -> Result<Sizing, SizingError> {
        let text =
            fs::read_to_string(path).map_err(|e| SizingError(format!("cannot read sizing {}: {e}", path.display())))?;
        let sizing: Sizing =
            toml::from_str(&text).map_err(|e| SizingError(format!("cannot parse sizing {}: {e}", path.display())))?;
        sizing.check(kit)?;
        Ok(sizing)
    }

    /// Refuses sizes that the kit cannot draw or that are off its grid.
    pub fn check(&self, kit: &Kit) -> Result<(), SizingError> {
        let grid = kit.grid_nm();
        let min_w = kit.min_width_nm();
        let devices = [
            ("switch.nmos", self.switch.nmos_w, self.switch.nmos_l, false),
            ("switch.pmos", self.switch.pmos_w, self.switch.pmos_l, true),
            ("follower", self.follower.w, self.follower.l, true),
            ("load", self.load.w, self.load.l, true),
            ("stage2.switch", self.stage2.switch_w, self.stage2.switch_l, true),
            ("stage2.dummy", self.stage2.dummy_w, self.stage2.dummy_l, true),
        ];
        for (name, w, l, p_type) in devices {
            let min_l = kit.min_length_nm(p_type);
            let (w_nm, l_nm) = (on_grid(name, "w", w, grid)?, on_grid(name, "l", l, grid)?);
            if w_nm < min_w {
                return Err(SizingError(format!(
                    "{name} w = {w} um is below the kit's least width of {} um",
                    min_w as f64 / 1000.0
                )));
            }
            if l_nm < min_l {
                return Err(SizingError(format!(
                    "{name} l = {l} um is below the kit's least length of {} um (rule {})",
                    min_l as f64 / 1000.0,
                    if p_type { "Gat.a4" } else { "Gat.a3" }
                )));
            }
        }

        for (name, value) in [
            ("stage2.c2_ff", self.stage2.c2_ff),
            ("stage2.load_ff", self.stage2.load_ff),
            ("bias.ibias_na", self.bias.ibias_na),
            ("bias.mirror_ratio", self.bias.mirror_ratio),
        ] {
            if !value.is_finite() || value <= 0.0 {
                return Err(SizingError(format!("{name} = {value} must be a positive number")));
            }
        }

        let n = self.bias.reference_scale;
        if n == 0 {
            return Err(SizingError(
                "bias.reference_scale = 0 must be a whole number from 1 up".to_string(),
            ));
        }
        let (follower_w, load_w) = (self.follower.w / f64::from(n), self.load.w / f64::from(n));
        for (name, w) in [("follower", follower_w), ("load", load_w)] {
            if on_grid(name, "w / reference_scale", w, grid).is_err() || w * 1000.0 < min_w as f64 - 1e-6 {
                return Err(SizingError(format!(
                    "{name} w over reference_scale {n} is {w} um, which the kit cannot draw"
                )));
            }
        }

        let master_w = self.load.w / self.bias.mirror_ratio;
        if on_grid("master", "w", master_w, grid).is_err() || master_w * 1000.0 < min_w as f64 - 1e-6 {
            return Err(SizingError(format!(
                "the master mirror's width, load w over mirror_ratio, is {master_w} um, which the kit cannot draw"
            )));
        }

        for (name, c) in [("hold.c1_ff", self.hold.c1_ff), ("stage2.c2_ff", self.stage2.c2_ff)] {
            if !c.is_finite() || c <= 0.0 {
                return Err(SizingError(format!("{name} = {c} is not a capacitance")));
            }
            let mim = mim_size(c, kit.mim_ff_per_um2, grid);
            let area = mim.w as f64 * mim.l as f64 / 1e6;
            if mim.l < kit.nm("MIM.a") || area < kit.um("MIM.f") {
                return Err(SizingError(format!(
                    "{name} = {c} fF is below the kit's least MIM capacitor (rules MIM.a and MIM.f)"
                )));
            }
            if area > kit.um("MIM.g") {
                return Err(SizingError(format!(
                    "{name} = {c} fF is above the kit's largest MIM capacitor (rule MIM.g)"
                )));
            }
        }
        Ok(())
    }

    pub fn switch_n(&self) -> MosSize {
        mos(self.switch.nmos_w, self.switch.nmos_l)
    }

    pub fn switch_p(&self) -> MosSize {
        mos(self.switch.pmos_w, self.switch.pmos_l)
    }

    pub fn follower(&self) -> MosSize {
        mos(self.follower.w, self.follower.l)
    }

    pub fn load_device(&self) -> MosSize {
        mos(self.load.w, self.load.l)
    }

    pub fn stage2_switch(&self) -> MosSize {
        mos(self.stage2.switch_w, self.stage2.switch_l)
    }

    pub fn stage2_dummy(&self) -> MosSize {
        mos(self.stage2.dummy_w, self.stage2.dummy_l)
    }

    /// The bias tap's master, the load's width over the mirror ratio at the load's length.
    pub fn master(&self) -> MosSize {
        mos(self.load.w / self.bias.mirror_ratio, self.load.l)
    }

    /// Bias current of each follower, the reference times the mirror ratio.
    pub fn follower_current_na(&self) -> f64 {
        self.bias.ibias_na * self.bias.mirror_ratio
    }

    /// The hold capacitor's drawn size: the width set by MIM_ASPECT on the grid, and the
    /// length rounded up so that the capacitance is never below the sizing's.
    pub fn c1(&self, kit: &Kit) -> MimSize {
        mim_size(self.hold.c1_ff, kit.mim_ff_per_um2, kit.grid_nm())
    }

    /// C2's drawn size, by the same rule as C1's.
    pub fn c2(&self, kit: &Kit) -> MimSize {
        mim_size(self.stage2.c2_ff, kit.mim_ff_per_um2, kit.grid_nm())
    }
}

pub fn mim_size(c_ff: f64, ff_per_um2: f64, grid: i64) -> MimSize {
    let area_nm2 = c_ff / ff_per_um2 * 1e6;
    let w = ((area_nm2 * MIM_ASPECT).sqrt() / grid as f64).round() as i64 * grid;
    let l = (area_nm2 / w as f64 / grid as f64).ceil() as i64 * grid;
    MimSize { w, l }
}

fn mos(w: f64, l: f64) -> MosSize {
    MosSize {
        w: (w * 1000.0).round() as i64,
        l: (l * 1000.0).round() as i64,
    }
}

fn on_grid(device: &str, what: &str, um: f64, grid: i64) -> Result<i64, SizingError> {
    if !um.is_finite() || um <= 0.0 {
        return Err(SizingError(format!("{device} {what} = {um} um is not a size")));
    }
    let nm = um * 1000.0;
    let snapped = (nm / grid as f64).round() as i64 * grid;
    if (nm - snapped as f64).abs() > 1e-6 {
        return Err(SizingError(format!(
            "{device} {what} = {um} um is off the kit's {grid} nm grid"
        )));
    }
    Ok(snapped)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn mim_is_never_smaller_than_asked() {
        let size = mim_size(200.0, 1.5, 5);
        let c = size.w as f64 * size.l as f64 / 1e6 * 1.5;
        assert!(c >= 200.0 && c < 200.0 * 1.001, "{c} fF from {size:?}");
        assert_eq!(size.w % 5, 0);
        assert_eq!(size.l % 5, 0);
    }
}

#[cfg(test)]
mod kit_tests {
    use super::*;
    use crate::kit::KIT_NAME;

    fn starting() -> Sizing {
        let text = fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/data/sizing.toml")).unwrap();
        toml::from_str(&text).unwrap()
    }

    #[test]
    fn starting_sizes_pass() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        starting().check(&kit).unwrap();
    }

    #[test]
    fn sizes_just_under_the_kit_minimum_are_refused() {
        let kit = Kit::from_env(KIT_NAME).unwrap();

        let mut short_n = starting();
        short_n.switch.nmos_l = 0.445;
        assert!(short_n.check(&kit).unwrap_err().0.contains("Gat.a3"));

        let mut short_p = starting();
        short_p.switch.pmos_l = 0.395;
        assert!(short_p.check(&kit).unwrap_err().0.contains("Gat.a4"));

        let mut narrow = starting();
        narrow.follower.w = 0.295;
        assert!(narrow.check(&kit).unwrap_err().0.contains("least width"));

        let mut at_minimum = starting();
        at_minimum.switch.nmos_l = 0.45;
        at_minimum.follower.w = 0.3;
        at_minimum.bias.reference_scale = 1;
        at_minimum.check(&kit).unwrap();
    }

    #[test]
    fn a_reference_scale_the_kit_cannot_draw_is_refused() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let mut scaled = starting();
        scaled.follower.w = 1.2;
        scaled.load.w = 3.0;
        scaled.bias.reference_scale = 4;
        scaled.check(&kit).unwrap();

        // 0.295 um is under the least width, and 3/7 um is off the grid
        scaled.follower.w = 1.18;
        assert!(scaled
            .check(&kit)
            .unwrap_err()
            .0
            .contains("follower w over reference_scale 4"));
        scaled.follower.w = 1.2;
        scaled.bias.reference_scale = 7;
        assert!(scaled.check(&kit).unwrap_err().0.contains("reference_scale 7"));
        scaled.bias.reference_scale = 0;
        assert!(scaled.check(&kit).unwrap_err().0.contains("whole number"));
    }

    #[test]
    fn sizes_off_the_grid_or_nonsense_are_refused() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let mut off = starting();
        off.load.l = 4.0012;
        assert!(off.check(&kit).unwrap_err().0.contains("grid"));
        let mut negative = starting();
        negative.hold.c1_ff = -1.0;
        assert!(negative.check(&kit).is_err());
        let mut huge = starting();
        huge.hold.c1_ff = 9000.0;
        assert!(huge.check(&kit).unwrap_err().0.contains("MIM.g"));
    }
}
