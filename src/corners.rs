//! The corners of the specification, read from the project's copy of the locked limits file.

use std::fs;
use std::path::Path;

use serde::Deserialize;

pub const LIMITS_PATH: &str = "signoff/sampler.limits.toml";

#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    /// MIM corner, `wcs` or `bcs`; the typical MIM where the limits file names none.
    #[serde(default)]
    pub cap: Option<String>,
}

#[derive(Deserialize)]
struct Limits {
    #[serde(default)]
    corner: Vec<Corner>,
}

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
const CAPS: [&str; 2] = ["wcs", "bcs"];

impl Corner {
    /// Section of the kit's cornerMOShv.lib for this corner's transistors.
    pub fn mos_section(&self) -> String {
        format!("mos_{}", self.process)
    }

    /// Section of the kit's cornerCAP.lib for this corner's MIM capacitors.
    pub fn cap_section(&self) -> String {
        format!("cap_{}", self.cap.as_deref().unwrap_or("typ"))
    }
}

pub fn read(path: &Path) -> Result<Vec<Corner>, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("cannot read limits {}: {e}", path.display()))?;
    parse(&text).map_err(|e| format!("{}: {e}", path.display()))
}

pub fn parse(text: &str) -> Result<Vec<Corner>, String> {
    let limits: Limits = toml::from_str(text).map_err(|e| format!("cannot parse: {e}"))?;
    if limits.corner.is_empty() {
        return Err("no [[corner]] is given".to_string());
    }
    for corner in &limits.corner {
        if !PROCESSES.contains(&corner.process.as_str()) {
            return Err(format!(
                "corner {} has unknown process '{}'",
                corner.name, corner.process
            ));
        }
        if let Some(cap) = &corner.cap {
            if !CAPS.contains(&cap.as_str()) {
                return Err(format!("corner {} has unknown MIM corner '{cap}'", corner.name));
            }
        }
    }
    Ok(limits.corner)
}

/// The corner named `name`.
pub fn find<'a>(corners: &'a [Corner], name: &str) -> Result<&'a Corner, String> {
    corners.iter().find(|c| c.name == name).ok_or_else(|| {
        let names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
        format!("unknown corner '{name}'; the corners are {}", names.join(", "))
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn limits_file_gives_seven_corners() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(LIMITS_PATH);
        let corners = read(&path).unwrap();
        assert_eq!(corners.len(), 7);
        let ss_cold = find(&corners, "ss_cold").unwrap();
        assert_eq!(
            (ss_cold.mos_section(), ss_cold.cap_section()),
            ("mos_ss".to_string(), "cap_wcs".to_string())
        );
        let sf_cold = find(&corners, "sf_cold").unwrap();
        assert_eq!(sf_cold.cap_section(), "cap_typ");
        assert!(find(&corners, "nocorner").is_err());
    }

    #[test]
    fn bad_corners_are_refused() {
        assert!(parse("kind = \"analog\"\n").is_err());
        assert!(parse("[[corner]]\nname = \"x\"\nprocess = \"qq\"\nvdd = 3.3\ntemp = 27\n").is_err());
        assert!(parse("[[corner]]\nname = \"x\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 27\ncap = \"odd\"\n").is_err());
        assert!(parse("[[corner]]\nname = \"x\"\nprocess = \"tt\"\n").is_err());
    }
}
