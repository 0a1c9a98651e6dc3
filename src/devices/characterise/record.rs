//! Reading the figures that a deck prints: its own `slate KEY values...` lines and the
//! oxide parameters of `showmod`.

use std::collections::HashMap;

const TAG: &str = "slate";
const SHOWMOD: [&str; 2] = ["toxo", "epsroxo"];

/// Words that ngspice prints when an analysis or a control line failed.
const FAILURES: [&str; 6] = [
    "error",
    "aborted",
    "singular",
    "too small",
    "no convergence",
    "iteration limit",
];

#[derive(Debug)]
pub struct Records {
    values: HashMap<String, Vec<f64>>,
}

impl Records {
    pub fn parse(text: &str) -> Result<Records, String> {
        let mut values = HashMap::new();
        for line in text.lines() {
            let mut words = line.split_whitespace();
            let key = match words.next() {
                Some(TAG) => words
                    .next()
                    .ok_or_else(|| format!("a record without a name: '{line}'"))?,
                Some(word) if SHOWMOD.contains(&word) => word,
                _ => continue,
            };
            if !key.starts_with(|c: char| c.is_ascii_alphabetic()) {
                return Err(format!("a record without a name: '{line}'"));
            }
            let numbers = words
                .map(|word| match word.parse::<f64>() {
                    Ok(number) if number.is_finite() => Ok(number),
                    _ => Err(format!("'{word}' is not a finite number in '{line}'")),
                })
                .collect::<Result<Vec<f64>, String>>()?;
            if numbers.is_empty() {
                return Err(format!("{key} has no value: '{line}'"));
            }
            if values.insert(key.to_string(), numbers).is_some() {
                return Err(format!("{key} is printed twice"));
            }
        }
        Ok(Records { values })
    }

    pub fn scalar(&self, key: &str) -> Result<f64, String> {
        match self.values.get(key).map(Vec::as_slice) {
            Some([value]) => Ok(*value),
            Some(values) => Err(format!("{key} has {} values, not one", values.len())),
            None => Err(format!("{key} is missing from the output")),
        }
    }

    pub fn pair(&self, key: &str) -> Result<(f64, f64), String> {
        match self.values.get(key).map(Vec::as_slice) {
            Some([first, second]) => Ok((*first, *second)),
            Some(values) => Err(format!("{key} has {} values, not two", values.len())),
            None => Err(format!("{key} is missing from the output")),
        }
    }

    pub fn curve(&self, key: &str) -> Result<&[f64], String> {
        self.values
            .get(key)
            .map(Vec::as_slice)
            .ok_or_else(|| format!("{key} is missing from the output"))
    }
}

/// The first line of `text` that reports a failed analysis or control line.
pub fn failure(text: &str) -> Option<&str> {
    text.lines().map(str::trim).find(|line| {
        let lower = line.to_lowercase();
        FAILURES.iter().any(|word| lower.contains(word))
    })
}

/// The version line of `ngspice -v`, which must be ngspice 45.
pub fn simulator(text: &str) -> Result<String, String> {
    let line = text
        .lines()
        .map(|line| line.trim_matches(|c: char| c == '*' || c.is_whitespace()))
        .find(|line| line.starts_with("ngspice-"))
        .ok_or("`ngspice -v` names no version")?;
    let release = line.split_whitespace().next().unwrap_or_default();
    if release != "ngspice-45" && !release.starts_with("ngspice-45.") {
        return Err(format!(
            "the simulator is {release}, and the figures are taken with ngspice-45"
        ));
    }
    Ok(line.to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    const PRINTED: &str = "
Note: No compatibility mode selected!

Circuit: * slate devices: switch_n (sg13_hv_nmos), linear bench at tt

 PSP103VA models (A simulator independent device loaded with OSDI)
      model xm:sg13g2_hv_nmos_psp

       toxo            7.4256e-09
    epsroxo                   3.9

No. of Data Rows : 331
slate gate 0 0.01 0.02
slate drain_vsb0 2.44576E-15 2.97699E-15 3.70758E-15
slate convention 0.00013255 0.00013255
Note: Simulation executed from .control section
";

    #[test]
    fn records_and_showmod_are_read() {
        let records = Records::parse(PRINTED).unwrap();
        assert_eq!(records.scalar("toxo").unwrap(), 7.4256e-9);
        assert_eq!(records.scalar("epsroxo").unwrap(), 3.9);
        assert_eq!(
            records.curve("drain_vsb0").unwrap(),
            &[2.44576e-15, 2.97699e-15, 3.70758e-15]
        );
        assert_eq!(records.pair("convention").unwrap(), (0.00013255, 0.00013255));
        assert!(records.curve("drain_vsb0.4").unwrap_err().contains("missing"));
        assert!(records.scalar("gate").is_err());
    }

    #[test]
    fn missing_and_garbled_lines_are_refused() {
        // a failed `let` leaves the record empty
        assert!(Records::parse(&PRINTED.replace("slate gate 0 0.01 0.02", "slate gate")).is_err());
        assert!(Records::parse(&PRINTED.replace("0.01 0.02", "0.01 0.0.2")).is_err());
        assert!(Records::parse(&PRINTED.replace("3.9", "3.9x")).is_err());
        assert!(Records::parse(&PRINTED.replace("7.4256e-09", "nan")).is_err());
        assert!(Records::parse(&PRINTED.replace("2.97699E-15", "-nan")).is_err());
        assert!(Records::parse(&PRINTED.replace("slate convention", "slate")).is_err());
        assert!(Records::parse(&format!("{PRINTED}slate gate 0 0.01 0.02\n")).is_err());
        let records = Records::parse(&PRINTED.replace("       toxo            7.4256e-09\n", "")).unwrap();
        assert!(records.scalar("toxo").is_err());
    }

    #[test]
    fn failed_analyses_are_found() {
        assert_eq!(failure(PRINTED), None);
        let stderr = "Warning from checkvalid: vector i(vd) is not available.\nError: RHS \"-i(vd)\" invalid\n";
        assert_eq!(failure(stderr), Some("Error: RHS \"-i(vd)\" invalid"));
        assert!(failure("doAnalyses: TRAN:  Timestep too small\n").is_some());
        assert!(failure("op simulation(s) aborted\n").is_some());
    }

    #[test]
    fn only_ngspice_45_is_taken() {
        let banner = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU\n******\n";
        assert_eq!(
            simulator(banner).unwrap(),
            "ngspice-45 : Circuit level simulation program"
        );
        assert!(simulator(&banner.replace("ngspice-45", "ngspice-44")).is_err());
        assert!(simulator(&banner.replace("ngspice-45", "ngspice-450")).is_err());
        assert!(simulator("** The U. C. Berkeley CAD Group\n").is_err());
    }
}
