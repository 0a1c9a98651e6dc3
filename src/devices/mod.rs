//! Device figures of the kit's models at every corner, as `slate devices` measures them
//! with ngspice and writes them to `data/devices.toml`. The equations read nothing else.

pub mod characterise;

use std::fs;
use std::path::Path;

use serde::{Deserialize, Serialize};

pub const DEFAULT_PATH: &str = "data/devices.toml";

/// Roles whose geometry the figures are taken at: the sizing's devices and the
/// switches of the paper's cell (1.8/0.6 um). A role may be taken at several sizes, the
/// sizing's and those of the sizer's grid.
pub const ROLES: [&str; 8] = [
    "switch_n",
    "switch_p",
    "follower",
    "load",
    "stage2_switch",
    "stage2_dummy",
    "paper_n",
    "paper_p",
];

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Devices {
    pub kit: String,
    /// What `ngspice --version` names itself.
    pub simulator: String,
    /// Source-bulk voltages of the threshold tables, magnitudes, V.
    pub vsb: Vec<f64>,
    /// Hold-node voltages of the leakage and junction tables, V.
    pub hold: Vec<f64>,
    /// Voltages on the other side of an off switch in the leakage tables, V.
    pub far: Vec<f64>,
    pub corner: Vec<CornerFigures>,
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CornerFigures {
    pub name: String,
    pub process: String,
    /// Section of cornerCAP.lib, such as cap_typ.
    pub cap: String,
    pub temp: f64,
    pub vdd: f64,
    /// MIM capacitance per area, from a simulated cap_cmim, fF/um2.
    pub mim_ff_per_um2: f64,
    pub device: Vec<DeviceFigures>,
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct DeviceFigures {
    /// One of ROLES.
    pub role: String,
    /// sg13_hv_nmos or sg13_hv_pmos.
    pub model: String,
    /// Drawn width and length, um.
    pub w: f64,
    pub l: f64,
    /// Gate oxide capacitance per area from the model's oxide thickness, fF/um2.
    pub cox_ff_per_um2: f64,
    /// Mobility times Cox in the linear region, uA/V2.
    pub ucox_ua_per_v2: f64,
    /// Threshold magnitude at each of `vsb`, V.
    pub vt: Vec<f64>,
    /// Subthreshold slope factor n, at zero source-bulk voltage.
    pub slope_factor: f64,
    /// Gate-drain overlap capacitance per width with the device off, fF/um.
    pub cov_ff_per_um: f64,
    /// Drain junction capacitance with the device off, at each of `hold`, fF.
    pub cj_ff: Vec<f64>,
    /// Current out of a node at each of `hold` into the drain of the off device,
    /// with its source at each of `far`, fA. Rows follow `hold`, columns `far`.
    pub leak_fa: Vec<Vec<f64>>,
}

impl Devices {
    pub fn read(path: &Path) -> Result<Devices, String> {
        let text = fs::read_to_string(path).map_err(|e| {
            format!(
                "cannot read device figures {}: {e}; `slate devices` writes them",
                path.display()
            )
        })?;
        let devices: Devices =
            toml::from_str(&text).map_err(|e| format!("cannot parse device figures {}: {e}", path.display()))?;
        devices.check().map_err(|e| format!("{}: {e}", path.display()))?;
        Ok(devices)
    }

    /// Refuses tables of the wrong shape and figures that are not finite.
    pub fn check(&self) -> Result<(), String> {
        if self.corner.is_empty() {
            return Err("no corner".to_string());
        }
        for corner in &self.corner {
            if !(corner.mim_ff_per_um2.is_finite() && corner.mim_ff_per_um2 > 0.0) {
                return Err(format!("{}: MIM capacitance {}", corner.name, corner.mim_ff_per_um2));
            }
            for role in ROLES {
                if !corner.device.iter().any(|d| d.role == role) {
                    return Err(format!("{}: no device of role {role}", corner.name));
                }
            }
            for (index, device) in corner.device.iter().enumerate() {
                if !ROLES.contains(&device.role.as_str()) {
                    return Err(format!("{}: unknown role {}", corner.name, device.role));
                }
                let twice = corner.device[..index]
                    .iter()
                    .any(|other| other.role == device.role && same_size(other, device.w, device.l));
                if twice {
                    return Err(format!(
                        "{}: {} is given twice at {}/{} um",
                        corner.name, device.role, device.w, device.l
                    ));
                }
            }
            for device in &corner.device {
                let name = format!("{} {}", corner.name, device.role);
                let scalars = [
                    device.w,
                    device.l,
                    device.cox_ff_per_um2,
                    device.ucox_ua_per_v2,
                    device.slope_factor,
                    device.cov_ff_per_um,
                ];
                if scalars.iter().any(|v| !v.is_finite() || *v <= 0.0) {
                    return Err(format!("{name}: a size or figure is not a positive number"));
                }
                if device.vt.len() != self.vsb.len() || device.vt.iter().any(|v| !v.is_finite()) {
                    return Err(format!("{name}: the threshold table does not follow vsb"));
                }
                if device.cj_ff.len() != self.hold.len() || device.cj_ff.iter().any(|v| !v.is_finite()) {
                    return Err(format!("{name}: the junction table does not follow hold"));
                }
                let rows_fit = device.leak_fa.len() == self.hold.len()
                    && device
                        .leak_fa
                        .iter()
                        .all(|row| row.len() == self.far.len() && row.iter().all(|v| v.is_finite()));
                if !rows_fit {
                    return Err(format!("{name}: the leakage table does not follow hold and far"));
                }
            }
        }
        Ok(())
    }

    pub fn corner(&self, name: &str) -> Result<&CornerFigures, String> {
        self.corner
            .iter()
            .find(|c| c.name == name)
            .ok_or_else(|| format!("no device figures for corner '{name}'; run `slate devices`"))
    }
}

impl CornerFigures {
    /// The figures of `role` taken at the size `w` x `l` (um).
    pub fn device(&self, role: &str, w: f64, l: f64) -> Result<&DeviceFigures, String> {
        let mut taken = self.device.iter().filter(|d| d.role == role).peekable();
        if taken.peek().is_none() {
            return Err(format!("no figures for {role} at corner {}", self.name));
        }
        let mut sizes = Vec::new();
        for device in taken {
            if same_size(device, w, l) {
                return Ok(device);
            }
            sizes.push(format!("{}/{}", device.w, device.l));
        }
        Err(format!(
            "the figures of {role} were taken at {} um, not {w}/{l} um; run `slate devices` again",
            sizes.join(", ")
        ))
    }
}

fn same_size(device: &DeviceFigures, w: f64, l: f64) -> bool {
    (device.w - w).abs() < 1e-6 && (device.l - l).abs() < 1e-6
}
