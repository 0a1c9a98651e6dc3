//! The stage-2 hold cell: the lone PMOS switch from the follower's output onto C2, gated
//! by `xferb`, and its compensation dummy gated by `xfer`, in one well on `vdd`. The
//! signal lane brings `in` up from below and takes the hold node on to the row above. C2
//! lies to the left of the lane, and the dummy and then the switch to the right, so that
//! the switch's input is reached from its far side, away from everything of the hold node.
//! The hold node rises at the lane itself, on the dummy's side away from the switch, and
//! a wall on `vss` runs between the switch's two terminals and down the input's side, so
//! that `f1s` reaches the held `outs` through as little wiring as we can draw (review F2).

use super::blocks::{
    self, bar_between, drop_to, gate_to_rail, lane, pad_on, plate_exit, plate_ties, riser, row_base, strap_between,
    top_rails, well_around, Footprint, Frame, EDGE, GATE_RISE, LANE_CLEARANCE, TIE_HEIGHT,
};
use super::primitives::{self, mos, round_down, round_up, tie, via_stack, Mos, Polarity};
use super::{Cell, Rect};
use crate::kit::{Kit, Layer};
use crate::sizing::Sizing;

pub const NAME: &str = "hold_cell";

/// Ports in the order of the netlist's subcircuit.
pub const PORTS: [&str; 6] = ["vdd", "vss", "in", "xfer", "xferb", "hold"];

/// Space between the dummy and the switch, wide enough for the pSD spacing between their
/// implants and the via pads of their gate risers.
const PAIR_GAP: i64 = 900;
/// Space from the signal lane to the dummy's Activ, which keeps the exit stack above the
/// lane clear of the dummy's gate riser.
const LANE_GAP: i64 = 600;

/// Room the cell needs left of the signal lane for C2, and right of it for the devices.
pub fn lane_room(kit: &Kit, sizing: &Sizing) -> Result<(i64, i64), String> {
    let c2 = sizing.c2(kit);
    let left = EDGE + 2 * kit.nm("MIM.c") + c2.w + blocks::exit_offset(kit);
    let far = 1_000_000;
    let (_, footprint) = draw(kit, sizing, far, None)?;
    Ok((round_up(left, kit.grid_nm()), footprint.width - far))
}

/// Draws the cell with its input under `signal_lane`, as narrow as it goes or at the
/// frame's width with the passing lane, or says why these sizes cannot be drawn.
pub fn draw(kit: &Kit, sizing: &Sizing, signal_lane: i64, frame: Option<Frame>) -> Result<(Cell, Footprint), String> {
    let mut cell = Cell::new(NAME);
    let grid = kit.grid_nm();
    let base = row_base(kit);
    let (row, strap_y, strap) = (base.row, base.strap_y, base.strap);
    if let Some(frame) = frame {
        if frame.signal_lane != signal_lane {
            return Err("the hold cell's lane is not the column's signal lane".to_string());
        }
    }

    // dummy beside the lane, then the switch with its input on its right side
    let dummy = mos(
        &mut cell,
        kit,
        Polarity::P,
        sizing.stage2_dummy(),
        signal_lane + LANE_GAP,
        row,
    );
    let switch = mos(
        &mut cell,
        kit,
        Polarity::P,
        sizing.stage2_switch(),
        dummy.activ.x1 + PAIR_GAP,
        row,
    );
    let p_to_tie = blocks::p_to_tie(kit);
    let well_tie = Rect::new(
        switch.activ.x1 + p_to_tie,
        row,
        switch.activ.x1 + p_to_tie + kit.min_width_nm(),
        row + TIE_HEIGHT,
    );
    let tie_metal = tie(&mut cell, kit, false, well_tie);
    let well = well_around(kit, &[switch.activ, dummy.activ, well_tie], &[&switch, &dummy]);
    cell.add(Layer::NWell, well);

    // substrate tie beside the well, so that the cell's substrate is vss on its own
    let ptap_x = well.x1 + kit.nm("NW.d1") + blocks::DEVICE_GAP;
    let ptap = Rect::new(ptap_x, row, ptap_x + kit.min_width_nm(), row + TIE_HEIGHT);
    let ptap_metal = tie(&mut cell, kit, true, ptap);

    // C2 to the left of the lane, clear of the exit stack under it
    let c2 = sizing.c2(kit);
    let plate_grow = kit.nm("MIM.c");
    let mim_x = signal_lane - blocks::exit_offset(kit) - plate_grow - c2.w;
    if mim_x < EDGE + plate_grow {
        return Err(format!(
            "C2 ({} x {} um) does not fit left of the signal lane at {} um",
            c2.w as f64 / 1000.0,
            c2.l as f64 / 1000.0,
            signal_lane as f64 / 1000.0
        ));
    }
    let mim_x = mim_x - mim_x.rem_euclid(grid);
    let capacitor = primitives::mim(&mut cell, kit, c2, mim_x, EDGE + plate_grow);
    let top_pad = primitives::stack_pad(kit, Layer::TopMetal1, Layer::Metal3, Layer::TopMetal1);
    if capacitor.top.height() < top_pad {
        return Err(format!(
            "C2 ({} x {} um) is too short to take its TopMetal1 exit",
            c2.w as f64 / 1000.0,
            c2.l as f64 / 1000.0
        ));
    }

    // width from the well and the lanes
    let natural = round_up(ptap.x1 + 2 * EDGE, 2 * grid);
    let width = blocks::width_in(frame, natural)?;

    // height from the capacitor or the rails above the row
    let hold_y = switch.gate_pad.y1.max(dummy.gate_pad.y1) + GATE_RISE;
    let (height, upper) = top_rails(kit, hold_y, &["xferb", "xfer"], capacitor.bottom.y1)?;
    cell.outline = Rect::new(0, 0, width, height);
    let mut rails = vec![base.vss.clone()];
    rails.extend(upper);
    blocks::draw_rails(&mut cell, width, &rails, true);
    let rail_y = |name: &str| blocks::rail_centre(&rails, name);

    // in: the switch's right side down to the bottom band, along it to the lane and down
    // the lane to the bottom edge
    let in_y = base.signal_y();
    let in_stack = drop_to(&mut cell, kit, switch.right, in_y, Layer::Metal3);
    let lane_stack = via_stack(&mut cell, kit, signal_lane, in_y, Layer::Metal3, Layer::Metal4);
    bar_between(
        &mut cell,
        pad_on(&lane_stack, Layer::Metal3),
        pad_on(&in_stack, Layer::Metal3),
    );
    let in_pad = pad_on(&in_stack, Layer::Metal3);
    let in_lane = lane(&mut cell, kit, signal_lane, 0, pad_on(&lane_stack, Layer::Metal4).y1);
    cell.label(Layer::Metal4, "in", signal_lane, in_lane.centre().1);

    // hold: the switch's left side straight across to the dummy at the row, and the
    // dummy's two sides on a strap under it
    let joined_y = (dummy.right.y0.max(switch.left.y0), dummy.right.y1.min(switch.left.y1));
    cell.add(
        Layer::Metal1,
        Rect::new(dummy.right.x0, joined_y.0, switch.left.x1, joined_y.1),
    );
    strap_between(&mut cell, dummy.left, dummy.right, strap_y, strap);

    // hold: from the dummy's far side along the row to the lane, and up a stack there that
    // takes the top plate and the route to the row above
    let exit_pad = primitives::stack_pad(kit, Layer::Metal1, Layer::Metal1, Layer::Metal3);
    let exit_x = signal_lane - exit_pad / 2;
    cell.add(
        Layer::Metal1,
        Rect::new(exit_x, dummy.left.y0, dummy.left.x1, dummy.left.y1),
    );
    cell.add(
        Layer::Metal1,
        Rect::new(exit_x, dummy.left.y0, exit_x + exit_pad, hold_y),
    );
    via_stack(&mut cell, kit, signal_lane, hold_y, Layer::Metal1, Layer::Metal3);
    let exit_stack = plate_exit(&mut cell, kit, &capacitor, signal_lane, hold_y);
    let out_lane = lane(
        &mut cell,
        kit,
        signal_lane,
        pad_on(&exit_stack, Layer::Metal4).y0,
        height,
    );
    cell.label(Layer::Metal3, "hold", signal_lane, hold_y);

    // vss wall between the switch's terminals and down the input's side to the vss rail,
    // a stack on the lane between the input and the hold node, and Metal5 over the input
    shield(&mut cell, kit, &switch, signal_lane, rail_y("vss"))?;
    cell.add(
        Layer::Metal5,
        Rect::new(capacitor.bottom.x1, capacitor.bottom.y0, in_pad.x1, base.vss.y1),
    );

    // gates and the well tie up to their rails
    gate_to_rail(&mut cell, kit, switch.gate_pad, rail_y("xferb"));
    gate_to_rail(&mut cell, kit, dummy.gate_pad, rail_y("xfer"));
    let (tie_x, _) = tie_metal.centre();
    let tie_top = row + TIE_HEIGHT + GATE_RISE;
    cell.add(
        Layer::Metal1,
        Rect::new(tie_metal.x0, tie_metal.y0, tie_metal.x1, tie_top),
    );
    riser(&mut cell, kit, tie_x, tie_top, rail_y("vdd"));

    // substrate tie and bottom plate to vss, the plate's ties clear of both lanes
    drop_to(&mut cell, kit, ptap_metal, rail_y("vss"), Layer::Metal3);
    let mut lanes_x = vec![signal_lane];
    if let Some(frame) = frame {
        lanes_x.push(frame.reference_lane);
    }
    plate_ties(&mut cell, kit, capacitor.bottom, rail_y("vss"), &lanes_x)?;

    // the reference lane passes the cell
    let mut lanes = vec![("in".to_string(), in_lane), ("out".to_string(), out_lane)];
    if let Some(frame) = frame {
        // The passing lane must keep clear of the signal lane and of the input's run
        // along the bottom band, the cell's only other Metal4.
        let passing = frame.reference_lane;
        if passing > signal_lane - LANE_CLEARANCE && passing < in_pad.x1 + LANE_CLEARANCE {
            return Err("the passing lane comes too near the signal lane or the input's run".to_string());
        }
        lanes.push(("pass".to_string(), lane(&mut cell, kit, passing, 0, height)));
    }

    // thick oxide over the row
    let oxide = blocks::oxide_band(&mut cell, kit, width, height, well.y0, well.y1)?;

    blocks::on_grid(&cell, kit)?;
    Ok((
        cell,
        Footprint {
            width,
            height,
            rails,
            tracks: Vec::new(),
            lanes,
            oxide: Some(oxide),
        },
    ))
}

/// Draws the `vss` shield of the input: a Metal1 wall over the switch's gate between its
/// two terminals, running down the input's side to a strip on the vss rail, and a stack
/// from Metal1 to Metal5 on the rail at the lane, which parts the input's piece of the
/// lane from the hold node's. The strip also lies between the input's run along the
/// bottom band and the row, and the stack ties the Metal5 cover over that run.
fn shield(cell: &mut Cell, kit: &Kit, switch: &Mos, lane_x: i64, vss_y: i64) -> Result<(), String> {
    let grid = kit.grid_nm();
    let (width, space) = (kit.nm("M1.a"), kit.nm("M1.b"));
    let centre = round_down((switch.gate.x0 + switch.gate.x1) / 2, grid);
    let (x0, x1) = (centre - width / 2, centre - width / 2 + width);
    if x0 - switch.left.x1 < space || switch.right.x0 - x1 < space {
        return Err("the switch's terminals leave no room for the vss wall between them".to_string());
    }
    let top = switch.gate_pad.y0 - space;
    if top < switch.left.y1.max(switch.right.y1) {
        return Err("the vss wall does not reach the top of the switch's terminals".to_string());
    }

    let strap = blocks::strap_height(kit);
    let stack_pad = primitives::stack_pad(kit, Layer::Metal1, Layer::Metal1, Layer::Metal5);
    let strip = Rect::new(lane_x - stack_pad / 2, vss_y - strap / 2, x1, vss_y - strap / 2 + strap);
    cell.add(Layer::Metal1, strip);
    cell.add(Layer::Metal1, Rect::new(x0, strip.y0, x1, top));
    via_stack(cell, kit, lane_x, vss_y, Layer::Metal1, Layer::Metal5);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::KIT_NAME;

    fn sizing(path: &str) -> Sizing {
        let text = std::fs::read_to_string(format!("{}/{path}", env!("CARGO_MANIFEST_DIR"))).unwrap();
        toml::from_str(&text).unwrap()
    }

    fn drawn(kit: &Kit, sizing: &Sizing) -> Cell {
        let (left, _) = lane_room(kit, sizing).unwrap();
        draw(kit, sizing, left, None).unwrap().0
    }

    /// The upright Metal1 wall, the only Metal1 of least width taller than a micron.
    fn wall(kit: &Kit, cell: &Cell) -> Rect {
        let walls: Vec<&Rect> = cell
            .on(Layer::Metal1)
            .filter(|r| r.width() == kit.nm("M1.a") && r.height() > 1000)
            .collect();
        assert_eq!(walls.len(), 1, "{walls:?}");
        *walls[0]
    }

    #[test]
    fn the_vss_wall_parts_the_switch_terminals_and_reaches_the_vss_rail() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        for path in ["data/sizing.toml", "data/starting_sizing.toml"] {
            let sizes = sizing(path);
            let cell = drawn(&kit, &sizes);
            let wall = wall(&kit, &cell);

            // a source or drain contact on either side of the wall, within the switch's reach
            let row = row_base(&kit).row;
            let top = row + sizes.stage2_switch().w;
            let contacts: Vec<&Rect> = cell
                .on(Layer::Cont)
                .filter(|c| c.y0 >= row && c.y1 <= top && (c.centre().0 - wall.centre().0).abs() < 700)
                .collect();
            assert!(
                contacts.iter().any(|c| c.x1 < wall.x0),
                "{path}: no terminal left of the wall"
            );
            assert!(
                contacts.iter().any(|c| c.x0 > wall.x1),
                "{path}: no terminal right of the wall"
            );
            for contact in &contacts {
                assert!(
                    wall.y0 < contact.y0 && wall.y1 >= contact.y1 + kit.nm("M1.c1"),
                    "{path}"
                );
            }

            // the wall stands on the strip along the vss rail
            let vss_y = row_base(&kit).vss.centre();
            assert!(
                cell.on(Layer::Metal1)
                    .any(|r| r.centre().1 == vss_y && r.overlaps(&wall) && r.x0 < wall.x0),
                "{path}: the wall is not tied to the vss strip"
            );
        }
    }

    #[test]
    fn the_input_run_lies_under_metal5_on_vss() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let cell = drawn(&kit, &sizing("data/sizing.toml"));
        let base = row_base(&kit);
        let run = cell
            .on(Layer::Metal3)
            .filter(|r| r.y1 <= base.vss.y0)
            .max_by_key(|r| r.width())
            .copied()
            .expect("the input's run along the bottom band");
        assert!(
            cell.on(Layer::Metal5)
                .any(|r| r.x0 <= run.x0 && r.x1 >= run.x1 && r.y0 <= base.signal.0 && r.y1 >= base.vss.y1),
            "no Metal5 covers the input's run {run:?} up to the vss rail"
        );
    }

    #[test]
    fn a_switch_too_short_for_the_wall_is_refused() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let mut short = sizing("data/sizing.toml");
        short.stage2.switch_l = 0.35;
        let (left, _) = lane_room(&kit, &short).unwrap_or((20_000, 0));
        let error = draw(&kit, &short, left, None).unwrap_err();
        assert!(error.contains("no room for the vss wall"), "{error}");
    }
}
