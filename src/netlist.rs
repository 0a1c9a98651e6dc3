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

/// Names of the cells that `slate netlist` writes beside the array.
pub const STAGE1: &str = "sh_cell";
pub const STAGE1_REFERENCE: &str = "sh_cell_ref";
pub const HOLD: &str = "hold_cell";
pub const BIAS: &str = "bias_tap";
pub const STRAP_END: &str = "strap_end";
pub const ARRAY: &str = "sampler_array";

/// The number of channels of the plan.
pub const CHANNELS: usize = 8;

/// The stage-1 sample-and-hold cell. Ports are in the order of `layout::sh_cell::PORTS`.
pub fn sh_cell(kit: &Kit, sizing: &Sizing) -> String {
    stage1(kit, sizing, STAGE1, 1)
}

/// The reference stage-1 cell, its follower and load drawn at 1/n of their widths at the
/// same lengths, so that their current density and Vsg stay those of the signal cell.
pub fn sh_cell_ref(kit: &Kit, sizing: &Sizing) -> String {
    stage1(kit, sizing, STAGE1_REFERENCE, sizing.bias.reference_scale)
}

fn stage1(kit: &Kit, sizing: &Sizing, name: &str, scale: u32) -> String {
    let n = sizing.switch_n();
    let p = sizing.switch_p();
    let follower = sizing.follower();
    let load = sizing.load_device();
    let narrow = |w: i64| w / i64::from(scale);
    let c1 = sizing.c1(kit);

    let mut text = String::new();
    text.push_str("* Stage-1 sample-and-hold cell, written by `slate netlist` from the sizing.\n");
    text.push_str(&format!(".subckt {name} vdd vss in sel selb vbp hold out\n"));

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
        narrow(follower.w),
        follower.l,
    ));
    text.push_str(&mos(
        "load",
        ["out", "vbp", "vdd", "vdd"],
        "sg13_hv_pmos",
        narrow(load.w),
        load.l,
    ));

    text.push_str(&format!(".ends {name}\n"));
    text
}

/// The stage-2 hold cell: the lone PMOS switch from the follower output `in` onto C2,
/// gated by `xferb`, and the compensation dummy with drain and source on the hold node,
/// gated by `xfer`. Both n-wells are on vdd. The hold node is the cell's output.
pub fn hold_cell(kit: &Kit, sizing: &Sizing) -> String {
    let switch = sizing.stage2_switch();
    let dummy = sizing.stage2_dummy();
    let c2 = sizing.c2(kit);

    let mut text = String::new();
    text.push_str("* Stage-2 hold cell, written by `slate netlist` from the sizing.\n");
    text.push_str(&format!(".subckt {HOLD} vdd vss in xfer xferb hold\n"));
    text.push_str(&mos(
        "switch",
        ["hold", "xferb", "in", "vdd"],
        "sg13_hv_pmos",
        switch.w,
        switch.l,
    ));
    text.push_str(&mos(
        "dummy",
        ["hold", "xfer", "hold", "vdd"],
        "sg13_hv_pmos",
        dummy.w,
        dummy.l,
    ));
    text.push_str(&format!("Xc2 hold vss cap_cmim w={} l={} m=1\n", um(c2.w), um(c2.l)));
    text.push_str(&format!(".ends {HOLD}\n"));
    text
}

/// The bias tap: the master mirror, a diode-connected PMOS at the load's length and the
/// load's width over the mirror ratio. Its drain and gate are `vbp`, which the array
/// brings out as `ibias`.
pub fn bias_tap(sizing: &Sizing) -> String {
    let master = sizing.master();
    let mut text = String::new();
    text.push_str("* Bias tap, written by `slate netlist` from the sizing.\n");
    text.push_str(&format!(".subckt {BIAS} vdd vss vbp\n"));
    text.push_str(&mos(
        "master",
        ["vbp", "vbp", "vdd", "vdd"],
        "sg13_hv_pmos",
        master.w,
        master.l,
    ));
    text.push_str(&format!(".ends {BIAS}\n"));
    text
}

/// Name of the strap cell of `channel`.
pub fn strap_name(channel: usize) -> String {
    format!("sel_strap_{channel}")
}

/// The select bus from the bottom track up, the order of a strap cell's ports.
fn bus(channels: usize) -> Vec<String> {
    (0..channels)
        .flat_map(|k| [format!("sel[{k}]"), format!("selb[{k}]")])
        .collect()
}

/// The strap of one channel. It is wiring alone, and its ports are the sixteen tracks of
/// the bus that it carries.
pub fn sel_strap(channels: usize, channel: usize) -> String {
    let name = strap_name(channel);
    format!(
        "* Select strap of channel {channel}, written by `slate netlist`. It holds no device.\n.subckt {name} {}\n.ends {name}\n",
        bus(channels).join(" ")
    )
}

/// The end of the bus, which ties the stage-2 selects to the last channel's pair. It is
/// wiring alone.
pub fn strap_end(channels: usize) -> String {
    let last = channels.saturating_sub(1);
    format!(
        "* End of the select bus, written by `slate netlist`. It holds no device.\n.subckt {STRAP_END} sel[{last}] selb[{last}]\n.ends {STRAP_END}\n"
    )
}

/// Ports of the array for `channels` channels, in the plan's order.
pub fn array_ports(channels: usize) -> Vec<String> {
    let mut ports: Vec<String> = ["vdd", "vss", "vin", "vref", "ibias"]
        .iter()
        .map(|p| p.to_string())
        .collect();
    for bus in ["sel", "selb", "outs", "outr"] {
        ports.extend((0..channels).map(|k| format!("{bus}[{k}]")));
    }
    ports
}

/// The whole array with the subcircuits of its cells. Every channel holds a signal and a
/// reference stage-1 cell on its own select pair and two hold cells on the last select
/// pair, which is also the stage-2 transfer. The bias tap's vbp is the `ibias` port.
pub fn sampler_array(kit: &Kit, sizing: &Sizing, channels: usize) -> Result<String, String> {
    if channels == 0 {
        return Err("an array needs at least one channel".to_string());
    }
    let last = channels - 1;

    let mut text = String::new();
    text.push_str(&format!(
        "* Sample-and-hold array of {channels} channels, written by `slate netlist` from the sizing.\n"
    ));
    text.push_str(&sh_cell(kit, sizing));
    text.push_str(&sh_cell_ref(kit, sizing));
    text.push_str(&hold_cell(kit, sizing));
    text.push_str(&bias_tap(sizing));

    text.push_str(&format!(".subckt {ARRAY} {}\n", array_ports(channels).join(" ")));
    text.push_str(&format!("Xbias vdd vss ibias {BIAS}\n"));
    for k in 0..channels {
        let select = format!("sel[{k}] selb[{k}]");
        text.push_str(&format!(
            "Xsignal_{k} vdd vss vin {select} ibias h1s[{k}] f1s[{k}] {STAGE1}\n"
        ));
        text.push_str(&format!(
            "Xreference_{k} vdd vss vref {select} ibias h1r[{k}] f1r[{k}] {STAGE1_REFERENCE}\n"
        ));
        let transfer = format!("sel[{last}] selb[{last}]");
        text.push_str(&format!(
            "Xhold_signal_{k} vdd vss f1s[{k}] {transfer} outs[{k}] {HOLD}\n"
        ));
        text.push_str(&format!(
            "Xhold_reference_{k} vdd vss f1r[{k}] {transfer} outr[{k}] {HOLD}\n"
        ));
    }
    text.push_str(&format!(".ends {ARRAY}\n"));
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::KIT_NAME;

    fn starting() -> Sizing {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/data/starting_sizing.toml")).unwrap();
        toml::from_str(&text).unwrap()
    }

    /// Primitive devices of each subcircuit's instance lines, by model.
    fn count(text: &str, subckt: &str, model: &str) -> usize {
        let start = text.find(&format!(".subckt {subckt} ")).unwrap();
        let end = start + text[start..].find(".ends").unwrap();
        text[start..end]
            .lines()
            .filter(|line| line.split_whitespace().any(|w| w == model))
            .count()
    }

    #[test]
    fn the_array_holds_every_device_of_its_channels() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let mut sizing = starting();
        sizing.bias.reference_scale = 2;
        for channels in [1, 8, 16] {
            let text = sampler_array(&kit, &sizing, channels).unwrap();
            // Each channel: a signal and a reference stage-1 cell and two hold cells
            assert_eq!(count(&text, ARRAY, STAGE1), channels, "{channels}");
            assert_eq!(count(&text, ARRAY, STAGE1_REFERENCE), channels);
            assert_eq!(count(&text, ARRAY, HOLD), 2 * channels);
            assert_eq!(count(&text, ARRAY, BIAS), 1);
            // Five devices a stage-1 cell, three a hold cell, one in the bias tap
            assert_eq!(
                count(&text, STAGE1, "sg13_hv_pmos") + count(&text, STAGE1, "sg13_hv_nmos"),
                4
            );
            assert_eq!(count(&text, STAGE1, "cap_cmim"), 1);
            assert_eq!(count(&text, HOLD, "sg13_hv_pmos") + count(&text, HOLD, "cap_cmim"), 3);
            assert_eq!(count(&text, BIAS, "sg13_hv_pmos"), 1);
            let ports = array_ports(channels);
            assert_eq!(ports.len(), 5 + 4 * channels);
            assert!(text.contains(&format!(".subckt {ARRAY} {}\n", ports.join(" "))));
        }
    }

    #[test]
    fn the_last_select_pair_drives_every_hold_cell() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let text = sampler_array(&kit, &starting(), 8).unwrap();
        let holds: Vec<&str> = text
            .lines()
            .filter(|l| l.ends_with(HOLD) && l.starts_with('X'))
            .collect();
        assert_eq!(holds.len(), 16);
        assert!(holds.iter().all(|l| l.contains(" sel[7] selb[7] ")));
        assert!(text.contains("Xsignal_3 vdd vss vin sel[3] selb[3] ibias h1s[3] f1s[3] sh_cell"));
        // The reference row is its own cell at every n, because its lanes differ
        assert!(text.contains("Xreference_3 vdd vss vref sel[3] selb[3] ibias h1r[3] f1r[3] sh_cell_ref\n"));
    }

    #[test]
    fn the_reference_cell_divides_the_follower_and_load_widths() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let mut sizing = starting();
        sizing.bias.reference_scale = 4;
        let text = sh_cell_ref(&kit, &sizing);
        assert!(
            text.contains("Xfollower vss hold out out sg13_hv_pmos w=1u l=1u"),
            "{text}"
        );
        assert!(
            text.contains("Xload out vbp vdd vdd sg13_hv_pmos w=0.75u l=4u"),
            "{text}"
        );
        assert!(text.contains("Xswitch_n hold sel in vss sg13_hv_nmos w=0.3u l=0.45u"));
    }

    #[test]
    fn an_array_of_no_channel_is_refused() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        assert!(sampler_array(&kit, &starting(), 0)
            .unwrap_err()
            .contains("at least one channel"));
    }

    #[test]
    fn sizes_print_in_micrometres() {
        assert_eq!(um(300), "0.3u");
        assert_eq!(um(14145), "14.145u");
        assert_eq!(um(4000), "4u");
    }
}
