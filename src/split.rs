//! Split fractions of the stage-2 hold step. `python -m benches.design.stage2` measures them on
//! the bench in which the stage-1 follower drives the stage-2 switch, and the equations
//! read them from `data/stage2_split.toml`, because a follower of about 12 fF on its own
//! output puts far more than half of the switch's channel charge onto C2.

use std::fs;
use std::path::Path;

use serde::{Deserialize, Serialize};

pub const DEFAULT_PATH: &str = "data/stage2_split.toml";

/// Scales of the reference followers at which the stage-2 steps and the start-up are given.
pub const REFERENCE_SCALES: [u32; 3] = [1, 2, 4];

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SplitFile {
    /// The generator's command line.
    pub command: String,
    pub simulator: String,
    /// Corner and stage-1 input at which the fractions were measured.
    pub corner: String,
    pub vin: f64,
    pub scale: Vec<Split>,
}

/// Fractions at one reference scale n. The switch's is the part of its whole channel
/// charge that lands on C2; the dummy's is the part of its whole gate charge, channel
/// and both overlaps, that it draws from C2.
#[derive(Clone, Copy, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Split {
    pub n: u32,
    pub switch_fraction: f64,
    pub dummy_fraction: f64,
}

impl SplitFile {
    pub fn read(path: &Path) -> Result<SplitFile, String> {
        let text = fs::read_to_string(path).map_err(|e| {
            format!(
                "cannot read split fractions {}: {e}; `make split` writes them",
                path.display()
            )
        })?;
        let file: SplitFile =
            toml::from_str(&text).map_err(|e| format!("cannot parse split fractions {}: {e}", path.display()))?;
        file.check().map_err(|e| format!("{}: {e}", path.display()))?;
        Ok(file)
    }

    /// Refuses fractions outside 0 to 1 and a set of scales other than REFERENCE_SCALES.
    pub fn check(&self) -> Result<(), String> {
        for split in &self.scale {
            for (name, value) in [
                ("switch_fraction", split.switch_fraction),
                ("dummy_fraction", split.dummy_fraction),
            ] {
                if !(value.is_finite() && value > 0.0 && value <= 1.0) {
                    return Err(format!(
                        "{name} = {value} at n = {} is not a fraction between 0 and 1",
                        split.n
                    ));
                }
            }
        }
        let scales: Vec<u32> = self.scale.iter().map(|s| s.n).collect();
        if scales != REFERENCE_SCALES {
            return Err(format!(
                "the fractions are given at n = {scales:?}, and the equations need n = {REFERENCE_SCALES:?} in that order"
            ));
        }
        Ok(())
    }

    pub fn at(&self, n: u32) -> Result<Split, String> {
        self.scale
            .iter()
            .find(|s| s.n == n)
            .copied()
            .ok_or_else(|| format!("no split fractions at n = {n}"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    #[test]
    fn the_case_file_is_read() {
        let file = SplitFile::read(&case("split_fixture.toml")).unwrap();
        assert_eq!(file.corner, "tt");
        assert_eq!(
            file.at(2).unwrap(),
            Split {
                n: 2,
                switch_fraction: 0.85,
                dummy_fraction: 0.9
            }
        );
        assert!(file.at(8).unwrap_err().contains("n = 8"));
    }

    #[test]
    fn a_missing_or_garbled_file_is_refused() {
        let missing = SplitFile::read(&case("split_missing.toml")).unwrap_err();
        assert!(missing.contains("cannot read split fractions"), "{missing}");
        let garbled = SplitFile::read(&case("split_garbled.toml")).unwrap_err();
        assert!(garbled.contains("cannot parse split fractions"), "{garbled}");
    }

    #[test]
    fn fractions_just_outside_0_to_1_are_refused() {
        let good = SplitFile::read(&case("split_fixture.toml")).unwrap();
        for (switch, dummy) in [(1.001, 0.9), (0.8, 1.001), (0.0, 0.9), (0.8, -0.1), (f64::NAN, 0.9)] {
            let mut file = good.clone();
            file.scale[1].switch_fraction = switch;
            file.scale[1].dummy_fraction = dummy;
            let error = file.check().unwrap_err();
            assert!(error.contains("not a fraction") && error.contains("n = 2"), "{error}");
        }
        let mut at_one = good.clone();
        at_one.scale[0].switch_fraction = 1.0;
        at_one.check().unwrap();
    }

    #[test]
    fn another_set_of_scales_is_refused() {
        let good = SplitFile::read(&case("split_fixture.toml")).unwrap();
        let mut short = good.clone();
        short.scale.pop();
        assert!(short.check().unwrap_err().contains("n = [1, 2]"));
        let mut swapped = good.clone();
        swapped.scale.swap(1, 2);
        assert!(swapped.check().unwrap_err().contains("n = [1, 4, 2]"));
    }
}
