//! Device figures from the swept curves of the characterisation decks.

use crate::physics::thermal_voltage;

/// Linear-extrapolation threshold of a gds curve: the tangent at the steepest point,
/// extended to gds = 0.
pub fn threshold(gate: &[f64], gds: &[f64]) -> Result<f64, String> {
    check_curve(gate, gds, 5)?;

    // steepest central difference
    let mut steepest = 1;
    let mut steepest_slope = f64::NEG_INFINITY;
    for i in 1..gate.len() - 1 {
        let slope = (gds[i + 1] - gds[i - 1]) / (gate[i + 1] - gate[i - 1]);
        if slope > steepest_slope {
            steepest = i;
            steepest_slope = slope;
        }
    }

    // A peak on the first or last interior point means the sweep missed the real one.
    if steepest == 1 || steepest == gate.len() - 2 {
        return Err(format!(
            "the steepest point of gds lies at the end of the gate sweep ({} V)",
            gate[steepest]
        ));
    }
    if steepest_slope <= 0.0 {
        return Err("gds does not rise with the gate voltage".to_string());
    }
    Ok(gate[steepest] - gds[steepest] / steepest_slope)
}

/// Least-squares slope of `values` against `gate` over the points with a gate voltage
/// of at least `from`.
pub fn fitted_slope(gate: &[f64], values: &[f64], from: f64) -> Result<f64, String> {
    check_curve(gate, values, 3)?;
    let points: Vec<(f64, f64)> = gate
        .iter()
        .zip(values)
        .filter(|(v, _)| **v >= from)
        .map(|(v, y)| (*v, *y))
        .collect();
    if points.len() < 3 {
        return Err(format!(
            "fewer than three points of the gate sweep lie above {from:.3} V"
        ));
    }
    let count = points.len() as f64;
    let mean_x = points.iter().map(|p| p.0).sum::<f64>() / count;
    let mean_y = points.iter().map(|p| p.1).sum::<f64>() / count;
    let covariance: f64 = points.iter().map(|(x, y)| (x - mean_x) * (y - mean_y)).sum();
    let variance: f64 = points.iter().map(|(x, _)| (x - mean_x) * (x - mean_x)).sum();
    Ok(covariance / variance)
}

/// Gate voltage at which the drain current first reaches `target`, interpolated on a
/// log scale between the sweep points either side.
pub fn crossing(gate: &[f64], drain: &[f64], target: f64) -> Result<f64, String> {
    check_curve(gate, drain, 2)?;
    if drain[0] >= target {
        return Err(format!(
            "the drain current is already {:.4e} A at the start of the gate sweep, above {target:.4e} A",
            drain[0]
        ));
    }
    for i in 0..drain.len() - 1 {
        let (low, high) = (drain[i], drain[i + 1]);
        if high >= target {
            if low <= 0.0 {
                return Err(format!(
                    "the drain current is {low:.4e} A just below {target:.4e} A, not positive"
                ));
            }
            let fraction = (target.ln() - low.ln()) / (high.ln() - low.ln());
            return Ok(gate[i] + fraction * (gate[i + 1] - gate[i]));
        }
    }
    Err(format!(
        "the drain current never reaches {target:.4e} A in the gate sweep"
    ))
}

/// Subthreshold slope factor from the gate voltages at drain currents `low` and `high`.
pub fn slope_factor(gate: &[f64], drain: &[f64], low: f64, high: f64, temp: f64) -> Result<f64, String> {
    let step = crossing(gate, drain, high)? - crossing(gate, drain, low)?;
    Ok(step / (high / low).ln() / thermal_voltage(temp))
}

/// `value` to five significant digits.
pub fn round5(value: f64) -> f64 {
    format!("{value:.4e}").parse().unwrap_or(value)
}

fn check_curve(gate: &[f64], values: &[f64], least: usize) -> Result<(), String> {
    if gate.len() != values.len() {
        return Err(format!(
            "the gate sweep has {} points and the current {}",
            gate.len(),
            values.len()
        ));
    }
    if gate.len() < least {
        return Err(format!("the sweep has {} points, fewer than {least}", gate.len()));
    }
    if gate.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err("the gate sweep does not rise monotonically".to_string());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sweep(stop: f64) -> Vec<f64> {
        let steps = (stop / 0.01).round() as usize;
        (0..=steps).map(|i| i as f64 * 0.01).collect()
    }

    // Zero below vt, a short bend, then a straight line of slope 0.9 k.
    fn bent_line(gate: &[f64], vt: f64, k: f64) -> Vec<f64> {
        gate.iter()
            .map(|&v| {
                let over = v - vt;
                if over <= 0.0 {
                    0.0
                } else if over < 0.1 {
                    k * over - 0.5 * k * over * over
                } else {
                    k * 0.1 - 0.5 * k * 0.01 + 0.9 * k * (over - 0.1)
                }
            })
            .collect()
    }

    #[test]
    fn known_threshold_and_slope_come_back() {
        let gate = sweep(3.3);
        let gds = bent_line(&gate, 0.7, 2e-5);
        let vt = threshold(&gate, &gds).unwrap();
        assert!((vt - 0.7).abs() < 1e-3, "{vt}");
        let slope = fitted_slope(&gate, &gds, vt + 0.2).unwrap();
        assert!((slope / 1.8e-5 - 1.0).abs() < 1e-9, "{slope}");
    }

    #[test]
    fn the_larger_of_two_peaks_is_picked_in_either_order() {
        let gate = sweep(1.0);
        for (first, second, expected) in [(2.0_f64, 1.0, 20), (1.0, 2.0, 60)] {
            let mut steps = vec![0.1; gate.len() - 1];
            steps[19] = first;
            steps[20] = first;
            steps[59] = second;
            steps[60] = second;
            let mut gds = vec![0.0];
            for step in &steps {
                gds.push(gds.last().unwrap() + step * 0.01);
            }
            let tangent = gate[expected] - gds[expected] / first.max(second);
            assert!((threshold(&gate, &gds).unwrap() - tangent).abs() < 1e-9);
        }
    }

    #[test]
    fn a_peak_at_the_sweep_end_is_refused() {
        let gate = sweep(1.0);
        let rising: Vec<f64> = gate.iter().map(|v| v * v * v).collect();
        assert!(threshold(&gate, &rising).unwrap_err().contains("end of the gate sweep"));
        let falling: Vec<f64> = gate.iter().map(|v| (1.0 - v).powi(3)).collect();
        assert!(threshold(&gate, &falling).is_err());
    }

    #[test]
    fn the_fit_needs_three_points() {
        let gate = sweep(1.0);
        let line: Vec<f64> = gate.iter().map(|v| 3.0 * v).collect();
        assert!((fitted_slope(&gate, &line, 0.975).unwrap() - 3.0).abs() < 1e-9);
        assert!(fitted_slope(&gate, &line, 0.985).is_err());
    }

    #[test]
    fn log_linear_current_gives_its_slope_factor() {
        let gate = sweep(1.0);
        let temp = 85.0;
        let n = 1.37;
        let drain: Vec<f64> = gate
            .iter()
            .map(|v| 1e-12 * ((v - 0.05) / (n * thermal_voltage(temp))).exp())
            .collect();
        let found = slope_factor(&gate, &drain, 1e-9, 1e-8, temp).unwrap();
        assert!((found - n).abs() < 1e-9, "{found}");
    }

    #[test]
    fn currents_outside_the_sweep_are_refused() {
        let gate = sweep(1.0);
        let drain: Vec<f64> = gate.iter().map(|v| 1e-10 * (v * 10.0).exp()).collect();
        let top = drain[drain.len() - 1];
        assert!(crossing(&gate, &drain, top * 1.001).is_err());
        assert!(crossing(&gate, &drain, top * 0.999).is_ok());
        assert!(crossing(&gate, &drain, 0.999e-10).is_err());
        assert!(crossing(&gate, &drain, 1.001e-10).is_ok());
    }

    #[test]
    fn rounding_keeps_five_digits() {
        assert_eq!(round5(4.650_286), 4.6503);
        assert_eq!(round5(-0.000_123_456_7), -0.000_123_46);
        assert_eq!(round5(123_456.0), 123_460.0);
    }
}
