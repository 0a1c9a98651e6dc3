//! SPICE netlists of the cells, written from the sizing alone and never from the layout.

use crate::kit::Kit;
use crate::sizing::Sizing;

fn um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}u")
}

fn mos(name: &str, nodes: [&str; 4], model: &str, w: i64, l: i64) -> String {
    format!("X{name} {} {model} w={} l={} ng=1 m=1\n", nodes.join(" "), um(w), um(l))
}

/// The stage-1 sample-and-hold cell. Ports are in the order of `layout::sh_cell::PORTS`.
pub fn sh_cell(kit: &Kit, sizing: &Sizing) -> String {
    let n = sizing.switch_n();
    let p = sizing.switch_p();
    let follower = sizing.follower();
    let load = sizing.load_device();
    let c1 = sizing.c1(kit);

    let mut text = String::new();
    text.push_str("* Stage-1 sample-and-hold cell, written by `slate netlist` from the sizing.\n");
    text.push_str(".subckt sh_cell vdd vss in sel selb vbp hold out\n");

    // transmission gate
    text.push_str(&mos("switch_n", ["hold", "sel", "in", "vss"], "sg13_hv_nmos", n.w, n.l));
    text.push_str(&mos(
        "switch_p",
        ["hold", "selb", "in", "vdd"],
        "sg13_hv_pmos",
        p.w,
        p.l,
    ));

    // hold capacitor, top plate first
    text.push_str(&format!("Xc1 hold vss cap_cmim w={} l={} m=1\n", um(c1.w), um(c1.l)));

    // follower with its well on its source, and its load
    text.push_str(&mos(
        "follower",
        ["vss", "hold", "out", "out"],
        "sg13_hv_pmos",
        follower.w,
        follower.l,
    ));
    text.push_str(&mos(
        "load",
        ["out", "vbp", "vdd", "vdd"],
        "sg13_hv_pmos",
        load.w,
        load.l,
    ));

    text.push_str(".ends sh_cell\n");
    text
}

#[cfg(test)]
mod tests {
    use super::um;

    #[test]
    fn sizes_print_in_micrometres() {
        assert_eq!(um(300), "0.3u");
        assert_eq!(um(14145), "14.145u");
        assert_eq!(um(4000), "4u");
    }
}
