//! The stage-1 sample-and-hold cell: transmission gate, hold capacitor, PMOS follower and
//! its load. The devices sit in one row at the bottom of the cell and the MIM capacitor
//! covers them. The reference variant is the same cell with its follower and load at 1/n
//! of their widths, and it differs in its lanes and select tracks (doc/floorplan.rst).

use super::blocks::{
    self, bar_between, drop_to, gate_to_rail, lane, pad_on, plate_exit, plate_ties, row_base, source_and_tie_to_rail,
    strap_between, top_rails, track, well_around, Footprint, Frame, Rail, EDGE, GATE_RISE, LANE_CLEARANCE, SEL_TRACK,
    SIGNAL_RAIL, TIE_HEIGHT, TRACK_PITCH,
};
use super::primitives::{self, mos, round_down, round_up, tie, via_stack, Mim, Mos, Polarity};
use super::{Cell, Rect};
use crate::kit::{Kit, Layer};
use crate::sizing::{MosSize, Sizing};

pub const NAME: &str = "sh_cell";
pub const REFERENCE_NAME: &str = "sh_cell_ref";

/// Ports in the order of the netlist's subcircuit.
pub const PORTS: [&str; 8] = ["vdd", "vss", "in", "sel", "selb", "vbp", "hold", "out"];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Stage1 {
    Signal,
    Reference,
}

impl Stage1 {
    pub fn name(self) -> &'static str {
        match self {
            Stage1::Signal => NAME,
            Stage1::Reference => REFERENCE_NAME,
        }
    }
}

#[derive(Debug)]
pub struct Drawn {
    pub cell: Cell,
    pub footprint: Footprint,
    /// Centre of the follower's output strap, where the cell's own lane rises.
    pub out_x: i64,
}

/// Draws the cell for `sizing`, as narrow as it goes or at the frame's width with its
/// lanes, or says why these sizes cannot be drawn.
pub fn draw(kit: &Kit, sizing: &Sizing, stage: Stage1, frame: Option<Frame>) -> Result<Drawn, String> {
    let mut cell = Cell::new(stage.name());
    let grid = kit.grid_nm();
    let tie_width = kit.min_width_nm();
    let base = row_base(kit);
    let (row, strap_y, strap) = (base.row, base.strap_y, base.strap);

    let scale = match stage {
        Stage1::Signal => 1,
        Stage1::Reference => i64::from(sizing.bias.reference_scale),
    };
    let narrow = |size: MosSize| -> Result<MosSize, String> {
        if size.w % scale != 0 || (size.w / scale) % grid != 0 {
            return Err(format!(
                "a width of {} um over n = {scale} is off the kit's grid",
                size.w as f64 / 1000.0
            ));
        }
        Ok(MosSize {
            w: size.w / scale,
            l: size.l,
        })
    };
    let follower_size = narrow(sizing.follower())?;
    let load_size = narrow(sizing.load_device())?;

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
    let n_x = ptap.x1 + blocks::DEVICE_GAP.max(kit.nm("pSD.c1") + kit.nm("pSD.d")) + 100;
    let switch_n = mos(&mut cell, kit, Polarity::N, sizing.switch_n(), n_x, row);

    // vdd well: switch pmos, well tie, load
    let well_enclosure = kit.nm("NW.c1").max(kit.nm("NW.e1"));
    let p_x = switch_n.activ.x1 + kit.nm("NW.d1") + well_enclosure;
    let switch_p = mos(&mut cell, kit, Polarity::P, sizing.switch_p(), p_x, row);
    let p_to_tie = blocks::p_to_tie(kit);
    let vdd_tie = Rect::new(
        switch_p.activ.x1 + p_to_tie,
        row,
        switch_p.activ.x1 + p_to_tie + tie_width,
        row + TIE_HEIGHT,
    );
    let vdd_tie_metal = tie(&mut cell, kit, false, vdd_tie);
    let load = mos(&mut cell, kit, Polarity::P, load_size, vdd_tie.x1 + p_to_tie, row);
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
    let follower = mos(&mut cell, kit, Polarity::P, follower_size, out_tie.x1 + p_to_tie, row);
    let out_well = well_around(kit, &[follower.activ, out_tie], &[&follower]);
    cell.add(Layer::NWell, out_well);

    // out: load drain, follower well tie and follower source on one strap
    let out_strap = strap_between(&mut cell, load.right, follower.left, strap_y, strap);
    cell.add(
        Layer::Metal1,
        Rect::new(out_tie_metal.x0, strap_y, out_tie_metal.x1, out_tie_metal.y1),
    );
    let (out_x, out_y) = out_strap.centre();
    let out_x = round_down(out_x, grid);
    cell.label(Layer::Metal1, "out", out_x, out_y);

    // hold capacitor over the row, with its exit to the right
    let c1 = sizing.c1(kit);
    let plate_grow = kit.nm("MIM.c");
    let capacitor = primitives::mim(&mut cell, kit, c1, EDGE + plate_grow, EDGE + plate_grow);
    let top_pad = primitives::stack_pad(kit, Layer::TopMetal1, Layer::Metal3, Layer::TopMetal1);
    let exit_x_min = capacitor.bottom.x1 + blocks::exit_offset(kit);

    // A TopMetal1 shield on vdd runs inside the top and right edges, so that C1's plate
    // and exit face neither the hold cell above nor the next column's C1 (review F1, F3).
    // It keeps half of TM1.b from the edges, so that neighbours' TopMetal1 stays apart.
    let (shield_width, shield_space) = (kit.nm("TM1.a"), kit.nm("TM1.b"));
    let inset = round_up(shield_space / 2, grid);
    let beside_shield = top_pad / 2 + shield_space + shield_width + inset;
    let natural = round_up(
        (out_well.x1 + 2 * EDGE + EDGE / 2).max(exit_x_min + beside_shield),
        2 * grid,
    );
    let width = blocks::width_in(frame, natural)?;
    let exit_x = width - beside_shield;
    if capacitor.top.height() < top_pad {
        return Err(format!(
            "the hold capacitor ({} x {} um) is too short to take its TopMetal1 exit",
            c1.w as f64 / 1000.0,
            c1.l as f64 / 1000.0
        ));
    }

    // height from the capacitor or the rails above the row, whichever needs more
    let pads_top = [&switch_n, &switch_p, &load, &follower]
        .iter()
        .map(|d| d.gate_pad.y1)
        .max()
        .expect("four devices");
    let hold_y = pads_top + GATE_RISE;
    let plate_top = capacitor.top.y1.max(hold_y + top_pad / 2);
    let shield_needs = plate_top + shield_space + shield_width + inset - EDGE;
    let (height, upper) = top_rails(kit, hold_y, &["vbp"], shield_needs.max(capacitor.bottom.y1))?;
    cell.outline = Rect::new(0, 0, width, height);
    let mut rails = vec![base.vss.clone(), Rail::new("in", base.signal.0, base.signal.1)];
    rails.extend(upper);
    blocks::draw_rails(&mut cell, width, &rails, true);
    let rail_y = |name: &str| blocks::rail_centre(&rails, name);
    let (vss_y, in_y, vbp_y, vdd_y) = (rail_y("vss"), rail_y("in"), rail_y("vbp"), rail_y("vdd"));

    // in: the outer side of each switch down to its rail, behind a vss wall
    for terminal in [switch_n.left, switch_p.right] {
        drop_to(&mut cell, kit, terminal, in_y, Layer::Metal3);
    }
    input_shield(&mut cell, kit, &switch_n, &switch_p, vss_y)?;

    // vss: substrate tie, follower drain and the bottom plate
    drop_to(&mut cell, kit, ptap_metal, vss_y, Layer::Metal3);
    drop_to(&mut cell, kit, follower.right, vss_y, Layer::Metal3);
    let lanes_x = match frame {
        Some(frame) => vec![frame.signal_lane, frame.reference_lane],
        None => Vec::new(),
    };
    plate_ties(&mut cell, kit, capacitor.bottom, vss_y, &lanes_x)?;

    // hold: the switches' inner sides, the follower's gate and the capacitor's top plate
    hold_route(
        &mut cell,
        kit,
        [&switch_n, &switch_p],
        &follower,
        &capacitor,
        strap_y,
        hold_y,
        exit_x,
    );

    // selects to their tracks
    let selb_y = select_routes(&mut cell, kit, &switch_n, &switch_p, sel_x, selb_x);

    // Select tracks: the reference cell passes them on to the signal cell above. There
    // they stop one edge inset short of the top, so that both cells' hold nodes see the
    // same tracks (review F5).
    let tracks_top = match (stage, frame) {
        (Stage1::Signal, Some(_)) => height - EDGE,
        _ => height,
    };
    let mut tracks = Vec::new();
    for (name, x) in [("sel", sel_x), ("selb", selb_x)] {
        let drawn = track(&mut cell, kit, x, 0, tracks_top);
        cell.label(Layer::Metal2, name, x, drawn.centre().1.min(selb_y));
        tracks.push((name.to_string(), drawn));
    }

    // shield along the top and right edges, tied down to the vdd rail clear of the lanes
    edge_shield(&mut cell, kit, width, height, vdd_y, &lanes_x)?;

    // vbp: load gate up to its rail
    gate_to_rail(&mut cell, kit, load.gate_pad, vbp_y);

    // vdd: well tie joined to the load's source above the row, then up to the rail
    source_and_tie_to_rail(
        &mut cell,
        kit,
        load.left,
        vdd_tie_metal,
        load.activ.y1 + GATE_RISE,
        vdd_y,
    );

    // lanes: the cell's own output rises at its lane, and the signal cell carries f1r past
    let mut lanes = Vec::new();
    if let Some(frame) = frame {
        let (own, passing) = match stage {
            Stage1::Signal => (frame.signal_lane, Some(frame.reference_lane)),
            Stage1::Reference => (frame.reference_lane, None),
        };
        let from = out_x.clamp(out_strap.x0 + strap / 2, out_strap.x1 - strap / 2);
        let stack = via_stack(&mut cell, kit, from, out_y, Layer::Metal1, Layer::Metal4);
        let pad = pad_on(&stack, Layer::Metal4);
        if from != own {
            cell.add(Layer::Metal4, Rect::new(from.min(own), pad.y0, from.max(own), pad.y1));
        }
        lanes.push(("out".to_string(), lane(&mut cell, kit, own, pad.y0, height)));
        if let Some(x) = passing {
            if (x - own).abs() < LANE_CLEARANCE || (x - exit_x).abs() < LANE_CLEARANCE {
                return Err("the passing lane comes too near the cell's own lane or exit".to_string());
            }
            lanes.push(("pass".to_string(), lane(&mut cell, kit, x, 0, height)));
        }
        if (own - exit_x).abs() < LANE_CLEARANCE {
            return Err("the output lane comes too near the hold exit".to_string());
        }
    }

    // thick oxide over the whole row
    let shapes_y0 = [ptap.y0, vdd_well.y0, out_well.y0].into_iter().min().expect("shapes");
    let shapes_y1 = [vdd_well.y1, out_well.y1].into_iter().max().expect("wells");
    let oxide = blocks::oxide_band(&mut cell, kit, width, height, shapes_y0, shapes_y1)?;

    blocks::on_grid(&cell, kit)?;
    Ok(Drawn {
        cell,
        footprint: Footprint {
            width,
            height,
            rails,
            tracks,
            lanes,
            oxide: Some(oxide),
        },
        out_x,
    })
}
/// Draws the TopMetal1 shield on `vdd` inside the top and right edges, half of TM1.b in
/// from them, with stacks down to the vdd rail every 6 um that keep clear of the lanes.
fn edge_shield(cell: &mut Cell, kit: &Kit, width: i64, height: i64, vdd_y: i64, lanes_x: &[i64]) -> Result<(), String> {
    let (shield_width, shield_space) = (kit.nm("TM1.a"), kit.nm("TM1.b"));
    let inset = round_up(shield_space / 2, kit.grid_nm());
    let shield_top = height - inset;
    let shield_y0 = shield_top - shield_width;
    cell.add(Layer::TopMetal1, Rect::new(inset, shield_y0, width - inset, shield_top));
    cell.add(
        Layer::TopMetal1,
        Rect::new(width - inset - shield_width, inset, width - inset, shield_top),
    );

    // ties beside the lanes
    let shield_y = (shield_y0 + shield_top) / 2;
    let mut ties = 0;
    let mut x = 3000;
    while x < width - 3000 {
        if lanes_x.iter().all(|lane| (x - lane).abs() >= LANE_CLEARANCE) {
            via_stack(cell, kit, x, vdd_y, Layer::Metal3, Layer::Metal4);
            lane(cell, kit, x, vdd_y, shield_y);
            via_stack(cell, kit, x, shield_y, Layer::Metal4, Layer::TopMetal1);
            ties += 1;
        }
        x += 6000;
    }
    if ties == 0 {
        return Err("the shield has no room for a tie to vdd beside the lanes".to_string());
    }
    Ok(())
}

/// Joins the inner sides of the two switches under the row and takes the hold node up a
/// Metal2 riser between them to a Metal3 route over the row, which meets the follower's
/// gate and the capacitor's exit at `exit_x`.
#[allow(clippy::too_many_arguments)]
fn hold_route(
    cell: &mut Cell,
    kit: &Kit,
    [switch_n, switch_p]: [&Mos; 2],
    follower: &Mos,
    capacitor: &Mim,
    strap_y: i64,
    hold_y: i64,
    exit_x: i64,
) {
    let grid = kit.grid_nm();
    let track_width = kit.nm("Mn.a");
    let strap = blocks::strap_height(kit);

    // riser from the strap
    let hold_strap = strap_between(cell, switch_n.right, switch_p.left, strap_y, strap);
    let riser_x = round_up((switch_n.activ.x1 + switch_p.activ.x0) / 2, grid);
    via_stack(cell, kit, riser_x, hold_strap.centre().1, Layer::Metal1, Layer::Metal2);
    via_stack(cell, kit, riser_x, hold_y, Layer::Metal2, Layer::Metal3);
    cell.add(
        Layer::Metal2,
        Rect::new(
            riser_x - track_width / 2,
            hold_strap.centre().1,
            riser_x + track_width / 2,
            hold_y,
        ),
    );
    cell.add(
        Layer::Metal3,
        Rect::new(riser_x, hold_y - SIGNAL_RAIL / 2, exit_x, hold_y + SIGNAL_RAIL / 2),
    );
    cell.label(Layer::Metal3, "hold", (riser_x + exit_x) / 2, hold_y);

    // follower gate and top plate
    let (gate_x, _) = follower.gate_pad.centre();
    cell.add(
        Layer::Metal1,
        Rect::new(follower.gate_pad.x0, follower.gate_pad.y0, follower.gate_pad.x1, hold_y),
    );
    let gate_stack = via_stack(cell, kit, gate_x, hold_y, Layer::Metal1, Layer::Metal3);
    let exit_stack = plate_exit(cell, kit, capacitor, exit_x, hold_y);
    bar_between(
        cell,
        pad_on(&gate_stack, Layer::Metal3),
        pad_on(&exit_stack, Layer::Metal3),
    );
}

/// Draws the `vss` shield between each switch's input drop and the hold node: a Metal1
/// wall over the gate between the switch's two terminals, from above the terminals down
/// to a strip on the vss rail under the hold strap, tied to the rail between the switches.
fn input_shield(cell: &mut Cell, kit: &Kit, switch_n: &Mos, switch_p: &Mos, vss_y: i64) -> Result<(), String> {
    let grid = kit.grid_nm();
    let (width, space) = (kit.nm("M1.a"), kit.nm("M1.b"));
    let strap = blocks::strap_height(kit);
    let mut walls = Vec::new();
    for (switch, input, hold) in [
        (switch_n, switch_n.left, switch_n.right),
        (switch_p, switch_p.right, switch_p.left),
    ] {
        let centre = round_down((switch.gate.x0 + switch.gate.x1) / 2, grid);
        let (x0, x1) = (centre - width / 2, centre - width / 2 + width);
        let (left, right) = if input.x0 < hold.x0 {
            (input, hold)
        } else {
            (hold, input)
        };
        if x0 - left.x1 < space || right.x0 - x1 < space {
            return Err("a stage-1 switch's terminals leave no room for the vss wall between them".to_string());
        }
        let top = switch.gate_pad.y0 - space;
        if top < input.y1.max(hold.y1) {
            return Err("the vss wall does not reach the top of a stage-1 switch's terminals".to_string());
        }
        walls.push(Rect::new(x0, vss_y - strap / 2, x1, top));
    }

    // strip under the hold strap, tied to the rail midway
    let strip = Rect::new(walls[0].x0, vss_y - strap / 2, walls[1].x1, vss_y - strap / 2 + strap);
    for wall in &walls {
        cell.add(Layer::Metal1, *wall);
    }
    cell.add(Layer::Metal1, strip);
    let tie_x = round_down((switch_n.activ.x1 + switch_p.activ.x0) / 2, grid);
    via_stack(cell, kit, tie_x, vss_y, Layer::Metal1, Layer::Metal3);
    Ok(())
}

/// Takes the NMOS gate along Metal1 to the sel track and the PMOS gate up and along Metal3
/// to the selb track, and gives the height of the selb route.
fn select_routes(cell: &mut Cell, kit: &Kit, switch_n: &Mos, switch_p: &Mos, sel_x: i64, selb_x: i64) -> i64 {
    // sel on Metal1
    let pad = switch_n.gate_pad;
    cell.add(
        Layer::Metal1,
        Rect::new(sel_x - pad.height() / 2, pad.y0, pad.x1, pad.y1),
    );
    via_stack(cell, kit, sel_x, pad.centre().1, Layer::Metal1, Layer::Metal2);

    // selb up to Metal3
    let pad = switch_p.gate_pad;
    let selb_y = pad.centre().1 + GATE_RISE;
    cell.add(Layer::Metal1, Rect::new(pad.x0, pad.y0, pad.x1, selb_y));
    via_stack(cell, kit, pad.centre().0, selb_y, Layer::Metal1, Layer::Metal3);
    via_stack(cell, kit, selb_x, selb_y, Layer::Metal2, Layer::Metal3);
    cell.add(
        Layer::Metal3,
        Rect::new(
            selb_x,
            selb_y - SIGNAL_RAIL / 2,
            pad.centre().0,
            selb_y + SIGNAL_RAIL / 2,
        ),
    );
    selb_y
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::KIT_NAME;
    use crate::layout::blocks::EDGE;
    use crate::sizing::Device;

    fn starting() -> Sizing {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/data/starting_sizing.toml")).unwrap();
        toml::from_str(&text).unwrap()
    }

    /// Shapes of one layer that form a single piece.
    fn connected(shapes: &[&Rect]) -> bool {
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
        reached.iter().all(|r| *r)
    }

    #[test]
    fn rails_span_the_cell_and_tracks_stay_off_its_sides() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let drawn = draw(&kit, &starting(), Stage1::Signal, None).unwrap();
        let plan = &drawn.footprint;
        assert_eq!(drawn.cell.outline, Rect::new(0, 0, plan.width, plan.height));
        for rail in &plan.rails {
            let on_metal3: Vec<&Rect> = drawn.cell.on(Layer::Metal3).filter(|r| r.y0 == rail.y0).collect();
            assert!(
                on_metal3.iter().any(|r| r.x0 == 0 && r.x1 == plan.width),
                "{} rail",
                rail.name
            );
        }
        for (name, track) in &plan.tracks {
            assert_eq!((track.y0, track.y1), (0, plan.height), "{name} track");
            assert!(track.x0 > EDGE && track.x1 < plan.width - EDGE, "{name} track");
        }
        let labelled: Vec<&str> = drawn.cell.labels.iter().map(|l| l.text.as_str()).collect();
        for port in PORTS {
            assert!(labelled.contains(&port), "{port} is labelled");
        }
    }

    #[test]
    fn signal_cell_in_a_column_ends_its_tracks_and_passes_the_reference_lane() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let natural = draw(&kit, &starting(), Stage1::Signal, None).unwrap();
        let frame = Frame::new(natural.footprint.width + 2000, natural.out_x);
        let drawn = draw(&kit, &starting(), Stage1::Signal, Some(frame)).unwrap();
        let plan = &drawn.footprint;
        assert_eq!(plan.width, frame.width);
        for (name, track) in &plan.tracks {
            assert_eq!(
                (track.y0, track.y1),
                (0, plan.height - EDGE),
                "{name} ends at the edge inset"
            );
        }
        let lanes: Vec<(&str, Rect)> = plan.lanes.iter().map(|(n, r)| (n.as_str(), *r)).collect();
        assert_eq!(lanes.len(), 2);
        assert_eq!(lanes[0].1.centre().0, frame.signal_lane);
        assert_eq!(lanes[0].1.y1, plan.height);
        assert!(lanes[0].1.y0 > 0, "the output lane starts at the output");
        assert_eq!(lanes[1].1.centre().0, frame.reference_lane);
        assert_eq!((lanes[1].1.y0, lanes[1].1.y1), (0, plan.height));
    }

    #[test]
    fn reference_cell_narrows_its_follower_and_takes_the_reference_lane() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let mut sizing = starting();
        sizing.bias.reference_scale = 2;
        let signal = draw(&kit, &sizing, Stage1::Signal, None).unwrap();
        let frame = Frame::new(signal.footprint.width, signal.out_x);
        let reference = draw(&kit, &sizing, Stage1::Reference, Some(frame)).unwrap();
        assert_eq!(reference.cell.name, REFERENCE_NAME);

        // the follower's Activ is half as tall
        let tallest = |cell: &Cell| cell.on(Layer::Activ).map(|r| r.height()).max().unwrap();
        assert_eq!(tallest(&signal.cell), 4000);
        assert_eq!(tallest(&reference.cell), 2000);

        let plan = &reference.footprint;
        assert_eq!(plan.lanes.len(), 1);
        let (_, own) = &plan.lanes[0];
        assert_eq!(own.centre().0, frame.reference_lane);
        for (name, track) in &plan.tracks {
            assert_eq!(
                (track.y0, track.y1),
                (0, plan.height),
                "{name} passes on to the signal cell"
            );
        }
        // the lane, the jog and the stack's pad on the output strap are one piece
        let metal4: Vec<&Rect> = reference
            .cell
            .on(Layer::Metal4)
            .filter(|r| r.overlaps(own) || r.y0 == own.y0)
            .collect();
        assert!(connected(&metal4), "the jog meets the lane: {metal4:?}");
        assert!(metal4.iter().any(|r| r.centre().0 == reference.out_x), "{metal4:?}");
    }

    #[test]
    fn shield_stands_between_the_plate_and_the_top_and_right_edges() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        for stage in [Stage1::Signal, Stage1::Reference] {
            let drawn = draw(&kit, &starting(), stage, None).unwrap();
            let plan = &drawn.footprint;
            let inset = kit.nm("TM1.b") / 2;
            let metal: Vec<&Rect> = drawn.cell.on(Layer::TopMetal1).collect();
            let top = metal
                .iter()
                .find(|r| r.y1 == plan.height - inset && r.x0 == inset && r.x1 == plan.width - inset)
                .expect("a shield along the top");
            let right = metal
                .iter()
                .find(|r| r.x1 == plan.width - inset && r.y0 == inset && r.y1 == plan.height - inset)
                .expect("a shield along the right");
            assert!(top.height() >= kit.nm("TM1.a") && right.width() >= kit.nm("TM1.a"));

            // every other piece of TopMetal1 lies below the top shield and left of the right one
            for r in metal.iter().filter(|r| r.y1 < top.y0) {
                assert!(r.y1 + kit.nm("TM1.b") <= top.y0, "{r:?}");
                assert!(r.x1 + kit.nm("TM1.b") <= right.x0, "{r:?}");
            }

            // tied to the vdd rail by stacks through Metal4
            let vdd = plan.rails.iter().find(|r| r.name == "vdd").unwrap();
            let ties = drawn.cell.on(Layer::TopVia1).filter(|v| top.contains(v)).count();
            assert!(ties >= 1, "{stage:?}");
            assert!(drawn.cell.on(Layer::Via3).any(|v| v.y0 >= vdd.y0 && v.y1 <= vdd.y1));
        }
    }

    #[test]
    fn reference_width_off_the_grid_is_refused() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let mut sizing = starting();
        sizing.follower = Device { w: 4.005, l: 1.0 };
        sizing.bias.reference_scale = 2;
        let error = draw(&kit, &sizing, Stage1::Reference, None).unwrap_err();
        assert!(error.contains("off the kit's grid"), "{error}");
    }

    #[test]
    fn column_narrower_than_the_cell_is_refused() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let natural = draw(&kit, &starting(), Stage1::Signal, None).unwrap();
        let frame = Frame::new(natural.footprint.width - 10, natural.out_x);
        let error = draw(&kit, &starting(), Stage1::Signal, Some(frame)).unwrap_err();
        assert!(error.contains("needs"), "{error}");
    }

    #[test]
    fn small_capacitor_under_a_wide_follower_reaches_its_exit() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let mut sizing = starting();
        sizing.hold.c1_ff = 150.0;
        sizing.follower = Device { w: 6.0, l: 0.5 };
        let drawn = draw(&kit, &sizing, Stage1::Signal, None).unwrap();

        // plate, exit and stack pad on TopMetal1 form one piece, and the shield another
        let plan = &drawn.footprint;
        let inset = kit.nm("TM1.b") / 2;
        let (shield, plate): (Vec<&Rect>, Vec<&Rect>) = drawn
            .cell
            .on(Layer::TopMetal1)
            .partition(|r| r.y1 == plan.height - inset || r.x1 == plan.width - inset);
        assert!(connected(&plate), "TopMetal1 in pieces: {plate:?}");
        assert!(connected(&shield), "shield in pieces: {shield:?}");
        for a in &plate {
            for b in &shield {
                assert!(
                    !a.grow(kit.nm("TM1.b") - 1).overlaps(b),
                    "{a:?} too near the shield {b:?}"
                );
            }
        }
    }

    /// The upright Metal1 walls, the only Metal1 of least width taller than a micron.
    fn walls(kit: &Kit, cell: &Cell) -> Vec<Rect> {
        cell.on(Layer::Metal1)
            .filter(|r| r.width() == kit.nm("M1.a") && r.height() > 1000)
            .copied()
            .collect()
    }

    #[test]
    fn vss_walls_part_each_switch_and_stand_on_a_tied_strip() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let chosen: Sizing =
            toml::from_str(&std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/data/sizing.toml")).unwrap())
                .unwrap();
        for sizing in [starting(), chosen] {
            for stage in [Stage1::Signal, Stage1::Reference] {
                let drawn = draw(&kit, &sizing, stage, None).unwrap();
                let walls = walls(&kit, &drawn.cell);
                assert_eq!(walls.len(), 2, "{stage:?}: {walls:?}");
                let base = row_base(&kit);
                let vss_y = base.vss.centre();
                for wall in &walls {
                    // a terminal contact on each side, and the wall above them all
                    let contacts: Vec<&Rect> = drawn
                        .cell
                        .on(Layer::Cont)
                        .filter(|c| c.y0 >= base.row && c.y1 <= base.row + 300)
                        .filter(|c| (c.centre().0 - wall.centre().0).abs() < 700)
                        .collect();
                    assert!(
                        contacts.iter().any(|c| c.x1 < wall.x0),
                        "{stage:?}: none left of {wall:?}"
                    );
                    assert!(
                        contacts.iter().any(|c| c.x0 > wall.x1),
                        "{stage:?}: none right of {wall:?}"
                    );
                    for contact in &contacts {
                        assert!(
                            wall.y1 >= contact.y1 + kit.nm("M1.c1"),
                            "{stage:?}: {wall:?} under {contact:?}"
                        );
                    }
                    assert!(wall.y0 <= vss_y, "{stage:?}: {wall:?} stops above the vss rail");
                }

                // one strip joins both walls and reaches the rail through a via
                let strip = drawn
                    .cell
                    .on(Layer::Metal1)
                    .find(|r| r.centre().1 == vss_y && r.x0 <= walls[0].x0 && r.x1 >= walls[1].x1)
                    .copied()
                    .expect("a strip along the vss rail under both walls");
                assert!(
                    drawn.cell.on(Layer::Via1).any(|v| strip.contains(v)),
                    "{stage:?}: strip not tied"
                );
                assert!(
                    drawn
                        .cell
                        .on(Layer::Via2)
                        .any(|v| strip.contains(v) && v.y0 >= base.vss.y0 && v.y1 <= base.vss.y1),
                    "{stage:?}: strip not carried up to the vss rail"
                );
            }
        }
    }

    #[test]
    fn a_switch_too_short_for_the_wall_is_refused() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let mut sizing = starting();
        sizing.switch.pmos_l = 0.35;
        let error = draw(&kit, &sizing, Stage1::Signal, None).unwrap_err();
        assert!(error.contains("no room for the vss wall"), "{error}");
    }

    #[test]
    fn capacitor_too_short_for_its_exit_is_refused() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        let mut sizing = starting();
        sizing.hold.c1_ff = 10.0;
        let error = draw(&kit, &sizing, Stage1::Signal, None).unwrap_err();
        assert!(error.contains("too short"), "{error}");
    }
}
