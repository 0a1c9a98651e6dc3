//! The stage-1 sample-and-hold cell: transmission gate, hold capacitor, PMOS follower and
//! its load. The devices sit in one row at the bottom of the cell and the MIM capacitor
//! covers them. Global nets run on Metal3 rails across the whole width so that cells abut
//! left to right, and the select pair runs upright on Metal2 tracks that cross the cell
//! from bottom to top but stay clear of its sides (finding R1 of the design review).

use super::primitives::{self, mos, round_up, tie, via_stack, Mos, Polarity};
use super::{Cell, Rect};
use crate::kit::{Kit, Layer};
use crate::sizing::Sizing;

pub const NAME: &str = "sh_cell";

/// Ports in the order of the netlist's subcircuit.
pub const PORTS: [&str; 8] = ["vdd", "vss", "in", "sel", "selb", "vbp", "hold", "out"];

/// Inset of rails, tracks and the bottom plate from the cell's edges.
const EDGE: i64 = 350;
const SUPPLY_RAIL: i64 = 600;
const SIGNAL_RAIL: i64 = 300;
const RAIL_GAP: i64 = 400;
/// Centre of the `sel` track from the left edge, and the pitch of the select pair.
const SEL_TRACK: i64 = 600;
const TRACK_PITCH: i64 = 600;
/// Space between a device's Activ and its neighbour's, where the rules ask for less.
const DEVICE_GAP: i64 = 300;
/// Height of a tie's Activ.
const TIE_HEIGHT: i64 = 1000;
/// Distance of the Metal1 straps under the row from the bottom of its Activ.
const STRAP_DROP: i64 = 700;
/// Rise of a gate's Metal1 above its contact to the via that leaves it.
const GATE_RISE: i64 = 500;
/// Room left around the device row inside the ThickGateOx.
const OXIDE_MARGIN: i64 = 300;

#[derive(Debug)]
pub struct Floorplan {
    pub width: i64,
    pub height: i64,
    pub rails: Vec<(&'static str, Rect)>,
    pub tracks: Vec<(&'static str, Rect)>,
}

/// Draws the cell for `sizing`, or says why these sizes cannot be drawn.
pub fn draw(kit: &Kit, sizing: &Sizing) -> Result<(Cell, Floorplan), String> {
    let mut cell = Cell::new(NAME);
    let grid = kit.grid_nm();
    let tie_width = kit.min_width_nm();
    let strap = kit.nm("M1.a").max(primitives::contact_pad(kit));
    let track = kit.nm("Mn.a");

    // bottom rails
    let vss_rail = (EDGE, EDGE + SUPPLY_RAIL);
    let in_rail = (vss_rail.1 + RAIL_GAP, vss_rail.1 + RAIL_GAP + SIGNAL_RAIL);
    let row = in_rail.1 + RAIL_GAP + STRAP_DROP + strap;
    let strap_y = row - STRAP_DROP;

    // columns from the left: select tracks, substrate tie, switch nmos
    let sel_x = SEL_TRACK;
    let selb_x = SEL_TRACK + TRACK_PITCH;
    let ptap_x = selb_x + TRACK_PITCH;
    let ptap = Rect::new(
        ptap_x,
        row - TIE_HEIGHT + sizing.switch_n().w,
        ptap_x + tie_width,
        row + sizing.switch_n().w,
    );
    let ptap_metal = tie(&mut cell, kit, true, ptap);
    let n_x = ptap.x1 + DEVICE_GAP.max(kit.nm("pSD.c1") + kit.nm("pSD.d")) + 100;
    let switch_n = mos(&mut cell, kit, Polarity::N, sizing.switch_n(), n_x, row);

    // vdd well: switch pmos, well tie, load
    let well_space_n = kit.nm("NW.d1");
    let well_enclosure = kit.nm("NW.c1").max(kit.nm("NW.e1"));
    let p_x = switch_n.activ.x1 + well_space_n + well_enclosure;
    let switch_p = mos(&mut cell, kit, Polarity::P, sizing.switch_p(), p_x, row);
    let p_to_tie = kit.nm("pSD.c") + kit.nm("pSD.d1") + DEVICE_GAP / 2;
    let vdd_tie = Rect::new(
        switch_p.activ.x1 + p_to_tie,
        row,
        switch_p.activ.x1 + p_to_tie + tie_width,
        row + TIE_HEIGHT,
    );
    let vdd_tie_metal = tie(&mut cell, kit, false, vdd_tie);
    let load = mos(
        &mut cell,
        kit,
        Polarity::P,
        sizing.load_device(),
        vdd_tie.x1 + p_to_tie,
        row,
    );
    let vdd_well = well_around(kit, &[switch_p.activ, load.activ, vdd_tie], &[&switch_p, &load]);
    cell.add(Layer::NWell, vdd_well);

    // follower well: its tie and the follower
    let out_well_x = vdd_well.x1 + kit.nm("NW.b1");
    let out_tie = Rect::new(
        out_well_x + well_enclosure,
        row,
        out_well_x + well_enclosure + tie_width,
        row + TIE_HEIGHT,
    );
    let out_tie_metal = tie(&mut cell, kit, false, out_tie);
    let follower = mos(
        &mut cell,
        kit,
        Polarity::P,
        sizing.follower(),
        out_tie.x1 + p_to_tie,
        row,
    );
    let out_well = well_around(kit, &[follower.activ, out_tie], &[&follower]);
    cell.add(Layer::NWell, out_well);

    // hold capacitor over the row, with its exit to the right
    let c1 = sizing.c1(kit);
    let plate_grow = kit.nm("MIM.c");
    let capacitor = primitives::mim(&mut cell, kit, c1, EDGE + plate_grow, EDGE + plate_grow);
    let top_pad = primitives::stack_pad(kit, Layer::TopMetal1, Layer::Metal3, Layer::TopMetal1);
    let m5_pad = primitives::stack_pad(kit, Layer::Metal5, Layer::Metal3, Layer::TopMetal1);
    let exit_x_min = capacitor.bottom.x1 + kit.nm("Mn.f") + m5_pad / 2;
    let beside_neighbour = top_pad / 2 + round_up(kit.nm("TM1.b") / 2, grid);
    let width = round_up(
        (out_well.x1 + 2 * EDGE + EDGE / 2).max(exit_x_min + beside_neighbour),
        2 * grid,
    );
    let exit_x = width - beside_neighbour;

    // height from the capacitor or the rails above the row, whichever needs more
    let pads_top = [&switch_n, &switch_p, &load, &follower]
        .iter()
        .map(|d| d.gate_pad.y1)
        .max()
        .expect("four devices");
    let hold_y = pads_top + GATE_RISE;
    let above_hold = SIGNAL_RAIL / 2 + RAIL_GAP + SIGNAL_RAIL + RAIL_GAP + SUPPLY_RAIL + EDGE;
    let height = round_up((capacitor.bottom.y1 + EDGE).max(hold_y + above_hold), 2 * grid);
    let vdd_rail = (height - EDGE - SUPPLY_RAIL, height - EDGE);
    let vbp_rail = (vdd_rail.0 - RAIL_GAP - SIGNAL_RAIL, vdd_rail.0 - RAIL_GAP);
    if hold_y + SIGNAL_RAIL / 2 + RAIL_GAP > vbp_rail.0 {
        return Err("the devices are too tall for the rails above them".to_string());
    }
    if capacitor.top.height() < top_pad {
        return Err(format!(
            "the hold capacitor ({} x {} um) is too short to take its TopMetal1 exit",
            c1.w as f64 / 1000.0,
            c1.l as f64 / 1000.0
        ));
    }
    cell.outline = Rect::new(0, 0, width, height);

    // rails and select tracks
    let rails = vec![
        ("vss", Rect::new(0, vss_rail.0, width, vss_rail.1)),
        ("in", Rect::new(0, in_rail.0, width, in_rail.1)),
        ("vbp", Rect::new(0, vbp_rail.0, width, vbp_rail.1)),
        ("vdd", Rect::new(0, vdd_rail.0, width, vdd_rail.1)),
    ];
    for (name, rail) in &rails {
        cell.add(Layer::Metal3, *rail);
        let (x, y) = rail.centre();
        cell.label(Layer::Metal3, name, x, y);
    }
    let tracks = vec![
        ("sel", Rect::centred(sel_x, height / 2, track, height)),
        ("selb", Rect::centred(selb_x, height / 2, track, height)),
    ];
    for (name, track) in &tracks {
        cell.add(Layer::Metal2, *track);
        let (x, y) = track.centre();
        cell.label(Layer::Metal2, name, x, y);
    }
    let in_y = (in_rail.0 + in_rail.1) / 2;
    let vss_y = (vss_rail.0 + vss_rail.1) / 2;
    let vbp_y = (vbp_rail.0 + vbp_rail.1) / 2;
    let vdd_y = (vdd_rail.0 + vdd_rail.1) / 2;

    // in: the outer side of each switch down to its rail
    for terminal in [switch_n.left, switch_p.right] {
        drop_to(&mut cell, kit, terminal, in_y, Layer::Metal3);
    }

    // vss: substrate tie, follower drain and the bottom plate
    drop_to(&mut cell, kit, ptap_metal, vss_y, Layer::Metal3);
    drop_to(&mut cell, kit, follower.right, vss_y, Layer::Metal3);
    let plate = capacitor.bottom;
    let mut x = plate.x0 + 1000;
    while x < plate.x1 - 1000 {
        via_stack(&mut cell, kit, x, vss_y, Layer::Metal3, Layer::Metal5);
        x += 3000;
    }

    // hold: inner sides of the switch joined under the row, then up to the Metal3 hold track
    let hold_strap = strap_between(&mut cell, switch_n.right, switch_p.left, strap_y, strap);
    let riser_x = round_up((switch_n.activ.x1 + switch_p.activ.x0) / 2, grid);
    via_stack(
        &mut cell,
        kit,
        riser_x,
        hold_strap.centre().1,
        Layer::Metal1,
        Layer::Metal2,
    );
    via_stack(&mut cell, kit, riser_x, hold_y, Layer::Metal2, Layer::Metal3);
    cell.add(
        Layer::Metal2,
        Rect::new(riser_x - track / 2, hold_strap.centre().1, riser_x + track / 2, hold_y),
    );
    let hold_track = Rect::new(riser_x, hold_y - SIGNAL_RAIL / 2, exit_x, hold_y + SIGNAL_RAIL / 2);
    cell.add(Layer::Metal3, hold_track);
    cell.label(Layer::Metal3, "hold", (riser_x + exit_x) / 2, hold_y);

    // hold: follower gate and the capacitor's top plate
    let (gate_x, _) = follower.gate_pad.centre();
    cell.add(
        Layer::Metal1,
        Rect::new(follower.gate_pad.x0, follower.gate_pad.y0, follower.gate_pad.x1, hold_y),
    );
    let gate_stack = via_stack(&mut cell, kit, gate_x, hold_y, Layer::Metal1, Layer::Metal3);
    let exit_stack = via_stack(&mut cell, kit, exit_x, hold_y, Layer::Metal3, Layer::TopMetal1);

    // Join the Metal3 pads of the two stacks with a bar as tall as they are. In a narrow
    // cell they sit a few tens of nm apart, and the thinner hold track alone leaves a
    // notch between them that breaks M3.b.
    let gate_m3 = gate_stack[gate_stack.len() - 1].1;
    let exit_m3 = exit_stack[0].1;
    cell.add(
        Layer::Metal3,
        Rect::new(
            gate_m3.x0,
            gate_m3.y0.max(exit_m3.y0),
            exit_m3.x1,
            gate_m3.y1.min(exit_m3.y1),
        ),
    );

    // Leave the top plate level with the hold track where it reaches that high, else
    // along its top edge, and turn up to the exit stack. A small capacitor under a tall
    // device row ends below the hold track.
    let plate_y = hold_y.clamp(capacitor.top.y0 + top_pad / 2, capacitor.top.y1 - top_pad / 2);
    cell.add(
        Layer::TopMetal1,
        Rect::new(
            capacitor.top.x1 - top_pad,
            plate_y - top_pad / 2,
            exit_x,
            plate_y + top_pad / 2,
        ),
    );
    if plate_y != hold_y {
        cell.add(
            Layer::TopMetal1,
            Rect::new(
                exit_x - top_pad / 2,
                plate_y.min(hold_y) - top_pad / 2,
                exit_x + top_pad / 2,
                plate_y.max(hold_y) + top_pad / 2,
            ),
        );
    }

    // sel: nmos gate along Metal1 to its track
    let pad = switch_n.gate_pad;
    cell.add(
        Layer::Metal1,
        Rect::new(sel_x - pad.height() / 2, pad.y0, pad.x1, pad.y1),
    );
    via_stack(&mut cell, kit, sel_x, pad.centre().1, Layer::Metal1, Layer::Metal2);

    // selb: pmos gate up, then along Metal3 to its track
    let pad = switch_p.gate_pad;
    let selb_y = pad.centre().1 + GATE_RISE;
    cell.add(Layer::Metal1, Rect::new(pad.x0, pad.y0, pad.x1, selb_y));
    via_stack(&mut cell, kit, pad.centre().0, selb_y, Layer::Metal1, Layer::Metal3);
    via_stack(&mut cell, kit, selb_x, selb_y, Layer::Metal2, Layer::Metal3);
    cell.add(
        Layer::Metal3,
        Rect::new(
            selb_x,
            selb_y - SIGNAL_RAIL / 2,
            pad.centre().0,
            selb_y + SIGNAL_RAIL / 2,
        ),
    );

    // vbp: load gate up to its rail
    let pad = load.gate_pad;
    let (vbp_x, _) = pad.centre();
    let vbp_from = pad.centre().1 + GATE_RISE;
    cell.add(Layer::Metal1, Rect::new(pad.x0, pad.y0, pad.x1, vbp_from));
    via_stack(&mut cell, kit, vbp_x, vbp_from, Layer::Metal1, Layer::Metal2);
    via_stack(&mut cell, kit, vbp_x, vbp_y, Layer::Metal2, Layer::Metal3);
    cell.add(
        Layer::Metal2,
        Rect::new(vbp_x - track / 2, vbp_from, vbp_x + track / 2, vbp_y),
    );

    // vdd: well tie joined to the load's source above the row, then up to the rail
    let (vdd_x, _) = load.left.centre();
    let vdd_from = load.activ.y1 + GATE_RISE;
    cell.add(
        Layer::Metal1,
        Rect::new(load.left.x0, load.left.y0, load.left.x1, vdd_from),
    );
    cell.add(
        Layer::Metal1,
        Rect::new(vdd_tie_metal.x0, vdd_tie_metal.y0, vdd_tie_metal.x1, vdd_from),
    );
    cell.add(
        Layer::Metal1,
        Rect::new(
            vdd_tie_metal.x0,
            vdd_from - strap / 2,
            load.left.x1,
            vdd_from + strap / 2,
        ),
    );
    via_stack(&mut cell, kit, vdd_x, vdd_from, Layer::Metal1, Layer::Metal2);
    via_stack(&mut cell, kit, vdd_x, vdd_y, Layer::Metal2, Layer::Metal3);
    cell.add(
        Layer::Metal2,
        Rect::new(vdd_x - track / 2, vdd_from, vdd_x + track / 2, vdd_y),
    );

    // out: load drain, follower well tie and follower source on one strap
    let out_strap = strap_between(&mut cell, load.right, follower.left, strap_y, strap);
    cell.add(
        Layer::Metal1,
        Rect::new(out_tie_metal.x0, strap_y, out_tie_metal.x1, out_tie_metal.y1),
    );
    let (out_x, out_y) = out_strap.centre();
    cell.label(Layer::Metal1, "out", out_x, out_y);

    // thick oxide over the whole row, across the full width so that neighbours merge
    let shapes_y0 = [ptap.y0, vdd_well.y0, out_well.y0].into_iter().min().expect("shapes");
    let shapes_y1 = [vdd_well.y1, out_well.y1].into_iter().max().expect("wells");
    let oxide = Rect::new(0, shapes_y0 - OXIDE_MARGIN, width, shapes_y1 + OXIDE_MARGIN);
    if oxide.y0 < kit.nm("TGO.e") / 2 || oxide.y1 > height - kit.nm("TGO.e") / 2 {
        return Err("the ThickGateOx would reach the top or bottom edge".to_string());
    }
    cell.add(Layer::ThickGateOx, oxide);

    let off_grid = cell.off_grid(grid);
    if !off_grid.is_empty() {
        return Err(format!("shapes off the kit's grid: {off_grid:?}"));
    }
    Ok((
        cell,
        Floorplan {
            width,
            height,
            rails,
            tracks,
        },
    ))
}

/// An n-well around P+ Activ and well ties, with its devices' implants and poly inside.
fn well_around(kit: &Kit, activ: &[Rect], devices: &[&Mos]) -> Rect {
    let enclosure = kit.nm("NW.c1").max(kit.nm("NW.e1"));
    let mut well = activ[0];
    for a in activ {
        well = well.union(a);
    }
    let mut well = well.grow(enclosure);
    for device in devices {
        let inside = device.poly.grow(primitives::SLACK);
        well = well.union(&inside);
        if let Some(implant) = device.implant {
            well = well.union(&implant);
        }
    }
    well
}

/// Runs a Metal1 strip down from `terminal` to height `y` and stacks vias up to `to`.
fn drop_to(cell: &mut Cell, kit: &Kit, terminal: Rect, y: i64, to: Layer) {
    let (x, _) = terminal.centre();
    cell.add(Layer::Metal1, Rect::new(terminal.x0, y, terminal.x1, terminal.y1));
    via_stack(cell, kit, x, y, Layer::Metal1, to);
}

/// Joins two terminals with a Metal1 strap of height `strap` whose top is at `top`.
fn strap_between(cell: &mut Cell, left: Rect, right: Rect, top: i64, strap: i64) -> Rect {
    cell.add(Layer::Metal1, Rect::new(left.x0, top - strap, left.x1, left.y1));
    cell.add(Layer::Metal1, Rect::new(right.x0, top - strap, right.x1, right.y1));
    let joined = Rect::new(left.x0, top - strap, right.x1, top);
    cell.add(Layer::Metal1, joined);
    joined
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::KIT_NAME;
    use crate::sizing::{Bias, Device, Hold, Stage2, Switch};

    fn starting() -> Sizing {
        Sizing {
            switch: Switch {
                nmos_w: 0.3,
                nmos_l: 0.45,
                pmos_w: 0.3,
                pmos_l: 0.4,
            },
            hold: Hold { c1_ff: 200.0 },
            follower: Device { w: 4.0, l: 1.0 },
            load: Device { w: 3.0, l: 4.0 },
            stage2: Stage2 {
                switch_w: 0.3,
                switch_l: 0.4,
                dummy_w: 0.3,
                dummy_l: 0.4,
                c2_ff: 120.0,
                load_ff: 20.0,
            },
            bias: Bias {
                ibias_na: 200.0,
                mirror_ratio: 3.0,
                reference_scale: 1,
            },
        }
    }

    #[test]
    fn rails_span_the_cell_and_tracks_stay_off_its_sides() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let (cell, plan) = draw(&kit, &starting()).unwrap();
        assert_eq!(cell.outline, Rect::new(0, 0, plan.width, plan.height));
        for (name, rail) in &plan.rails {
            assert_eq!((rail.x0, rail.x1), (0, plan.width), "{name} rail");
        }
        for (name, track) in &plan.tracks {
            assert_eq!((track.y0, track.y1), (0, plan.height), "{name} track");
            assert!(track.x0 > EDGE && track.x1 < plan.width - EDGE, "{name} track");
        }
        let labelled: Vec<&str> = cell.labels.iter().map(|l| l.text.as_str()).collect();
        for port in PORTS {
            assert!(labelled.contains(&port), "{port} is labelled");
        }
    }

    #[test]
    fn small_capacitor_under_a_wide_follower_reaches_its_exit() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let mut sizing = starting();
        sizing.hold.c1_ff = 150.0;
        sizing.follower = Device { w: 6.0, l: 0.5 };
        let (cell, _) = draw(&kit, &sizing).unwrap();

        // plate, exit and stack pad on TopMetal1 form one piece
        let shapes: Vec<&Rect> = cell.on(Layer::TopMetal1).collect();
        let mut reached = vec![false; shapes.len()];
        reached[0] = true;
        let mut grew = true;
        while grew {
            grew = false;
            for i in 0..shapes.len() {
                for j in 0..shapes.len() {
                    if reached[i] && !reached[j] && shapes[i].overlaps(shapes[j]) {
                        reached[j] = true;
                        grew = true;
                    }
                }
            }
        }
        assert!(reached.iter().all(|r| *r), "TopMetal1 in pieces: {shapes:?}");
    }

    #[test]
    fn capacitor_too_short_for_its_exit_is_refused() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let mut sizing = starting();
        sizing.hold.c1_ff = 10.0;
        let error = draw(&kit, &sizing).unwrap_err();
        assert!(error.contains("too short"), "{error}");
    }
}
