//! Physical constants, SI units.

pub const BOLTZMANN: f64 = 1.380649e-23;
pub const ELEMENTARY_CHARGE: f64 = 1.602176634e-19;
pub const EPSILON_0: f64 = 8.8541878128e-12;
pub const ZERO_CELSIUS: f64 = 273.15;

/// Thermal voltage kT/q at `temp_c` degrees Celsius, V.
pub fn thermal_voltage(temp_c: f64) -> f64 {
    BOLTZMANN * (temp_c + ZERO_CELSIUS) / ELEMENTARY_CHARGE
}

#[cfg(test)]
mod tests {
    #[test]
    fn thermal_voltage_at_27_c_is_25_9_mv() {
        assert!((super::thermal_voltage(27.0) - 0.025865).abs() < 1e-6);
    }
}
