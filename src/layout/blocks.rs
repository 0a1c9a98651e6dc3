//! Parts that every cell of the column is drawn from: the rails, the device row with its
//! wells and oxide, the routes from a terminal up to a rail or a lane, and the hold
//! capacitor with its exit. The heights here are shared, so that rows of different cells
//! keep their rails at the same place.

use super::primitives::{self, round_up, via_stack, Mim, Mos};
use super::{Cell, Rect};
use crate::kit::{Kit, Layer};

/// Inset of rails, tracks and plates from the cell's edges.
pub const EDGE: i64 = 350;
pub const SUPPLY_RAIL: i64 = 600;
pub const SIGNAL_RAIL: i64 = 300;
pub const RAIL_GAP: i64 = 400;
/// Centre of the first vertical track from the left edge, and the pitch of the tracks.
pub const SEL_TRACK: i64 = 600;
pub const TRACK_PITCH: i64 = 600;
/// Space between a device's Activ and its neighbour's, where the rules ask for less.
pub const DEVICE_GAP: i64 = 300;
/// Height of a tie's Activ.
pub const TIE_HEIGHT: i64 = 1000;
/// Distance of the Metal1 straps under the row from the bottom of its Activ.
pub const STRAP_DROP: i64 = 700;
/// Rise of a gate's Metal1 above its contact to the via that leaves it.
pub const GATE_RISE: i64 = 500;
/// Room left around the device row inside the ThickGateOx.
pub const OXIDE_MARGIN: i64 = 300;
/// Least distance from a lane to another lane or to a via stack that is not its own.
pub const LANE_CLEARANCE: i64 = 1000;
/// Pitch of the plate's ties to vss along the vss rail.
const PLATE_TIE_PITCH: i64 = 3000;

/// Global nets cross every cell on Metal3, and routes between rows run upright on Metal4.
pub const RAIL: Layer = Layer::Metal3;
pub const LANE: Layer = Layer::Metal4;
pub const TRACK: Layer = Layer::Metal2;

/// A horizontal rail across the whole cell.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Rail {
    pub name: String,
    pub y0: i64,
    pub y1: i64,
}

impl Rail {
    pub fn new(name: &str, y0: i64, y1: i64) -> Rail {
        Rail {
            name: name.to_string(),
            y0,
            y1,
        }
    }

    pub fn centre(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }

    pub fn shifted(&self, dy: i64) -> Rail {
        Rail::new(&self.name, self.y0 + dy, self.y1 + dy)
    }
}

/// The centre of the rail called `name`, which the cell must have.
pub fn rail_centre(rails: &[Rail], name: &str) -> i64 {
    rails
        .iter()
        .find(|r| r.name == name)
        .unwrap_or_else(|| panic!("the cell has no {name} rail"))
        .centre()
}

/// Draws `rails` across `width`, each labelled with its name when `labelled`.
pub fn draw_rails(cell: &mut Cell, width: i64, rails: &[Rail], labelled: bool) {
    for rail in rails {
        cell.add(RAIL, Rect::new(0, rail.y0, width, rail.y1));
        if labelled {
            cell.label(RAIL, &rail.name, width / 2, rail.centre());
        }
    }
}

/// The bottom of every device row: one signal rail, `vss` above it, and the height of
/// the devices' Activ with the straps under it.
#[derive(Clone, Debug)]
pub struct RowBase {
    pub vss: Rail,
    pub signal: (i64, i64),
    pub row: i64,
    pub strap_y: i64,
    pub strap: i64,
}

impl RowBase {
    pub fn signal_y(&self) -> i64 {
        (self.signal.0 + self.signal.1) / 2
    }
}

pub fn row_base(kit: &Kit) -> RowBase {
    let strap = strap_height(kit);
    let signal = (EDGE, EDGE + SIGNAL_RAIL);
    let vss = Rail::new("vss", signal.1 + RAIL_GAP, signal.1 + RAIL_GAP + SUPPLY_RAIL);
    let row = vss.y1 + RAIL_GAP + STRAP_DROP + strap;
    RowBase {
        vss,
        signal,
        row,
        strap_y: row - STRAP_DROP,
        strap,
    }
}

/// Height of a Metal1 strap, wide enough for a contact pad.
pub fn strap_height(kit: &Kit) -> i64 {
    kit.nm("M1.a").max(primitives::contact_pad(kit))
}

/// The rails above the hold route at `hold_y`, signal rails in the order given from the
/// bottom and `vdd` at the top, and the cell's height. The cell is at least `content_top`
/// plus the edge tall.
pub fn top_rails(kit: &Kit, hold_y: i64, signals: &[&str], content_top: i64) -> Result<(i64, Vec<Rail>), String> {
    let grid = kit.grid_nm();
    let stack = signals.len() as i64 * (SIGNAL_RAIL + RAIL_GAP);
    let above_hold = SIGNAL_RAIL / 2 + RAIL_GAP + stack + SUPPLY_RAIL + EDGE;
    let height = round_up((content_top + EDGE).max(hold_y + above_hold), 2 * grid);

    let vdd = Rail::new("vdd", height - EDGE - SUPPLY_RAIL, height - EDGE);
    let mut rails = Vec::new();
    let mut top = vdd.y0 - RAIL_GAP;
    for name in signals.iter().rev() {
        rails.push(Rail::new(name, top - SIGNAL_RAIL, top));
        top -= SIGNAL_RAIL + RAIL_GAP;
    }
    rails.reverse();
    if hold_y + SIGNAL_RAIL / 2 + RAIL_GAP > rails.first().map_or(vdd.y0, |r| r.y0) {
        return Err("the devices are too tall for the rails above them".to_string());
    }
    rails.push(vdd);
    Ok((height, rails))
}

/// An n-well around P+ Activ and well ties, with its devices' implants and poly inside.
pub fn well_around(kit: &Kit, activ: &[Rect], devices: &[&Mos]) -> Rect {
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

/// Gap between a P+ device's Activ and an n+ well tie in the same well.
pub fn p_to_tie(kit: &Kit) -> i64 {
    kit.nm("pSD.c") + kit.nm("pSD.d1") + DEVICE_GAP / 2
}

/// Thick oxide over the device row from `y0` to `y1`, across the full width so that
/// neighbours merge, and refused where it would come near the top or bottom edge.
pub fn oxide_band(cell: &mut Cell, kit: &Kit, width: i64, height: i64, y0: i64, y1: i64) -> Result<(i64, i64), String> {
    let band = (y0 - OXIDE_MARGIN, y1 + OXIDE_MARGIN);
    if band.0 < kit.nm("TGO.e") / 2 || band.1 > height - kit.nm("TGO.e") / 2 {
        return Err("the ThickGateOx would reach the top or bottom edge".to_string());
    }
    cell.add(Layer::ThickGateOx, Rect::new(0, band.0, width, band.1));
    Ok(band)
}

/// Runs a Metal1 strip down from `terminal` to height `y` and stacks vias up to `to`.
pub fn drop_to(cell: &mut Cell, kit: &Kit, terminal: Rect, y: i64, to: Layer) -> Vec<(Layer, Rect)> {
    let (x, _) = terminal.centre();
    cell.add(Layer::Metal1, Rect::new(terminal.x0, y, terminal.x1, terminal.y1));
    via_stack(cell, kit, x, y, Layer::Metal1, to)
}

/// Joins two terminals with a Metal1 strap of height `strap` whose top is at `top`.
pub fn strap_between(cell: &mut Cell, left: Rect, right: Rect, top: i64, strap: i64) -> Rect {
    cell.add(Layer::Metal1, Rect::new(left.x0, top - strap, left.x1, left.y1));
    cell.add(Layer::Metal1, Rect::new(right.x0, top - strap, right.x1, right.y1));
    let joined = Rect::new(left.x0, top - strap, right.x1, top);
    cell.add(Layer::Metal1, joined);
    joined
}

/// Runs Metal2 upright at `x` from a Metal1 point at `from` to the Metal3 rail at `to`.
pub fn riser(cell: &mut Cell, kit: &Kit, x: i64, from: i64, to: i64) {
    let track = kit.nm("Mn.a");
    via_stack(cell, kit, x, from, Layer::Metal1, Layer::Metal2);
    via_stack(cell, kit, x, to, Layer::Metal2, Layer::Metal3);
    cell.add(
        TRACK,
        Rect::new(x - track / 2, from.min(to), x + track / 2, from.max(to)),
    );
}

/// A gate's pad up to the rail at `rail_y`, leaving its Metal1 `GATE_RISE` above the contact.
pub fn gate_to_rail(cell: &mut Cell, kit: &Kit, pad: Rect, rail_y: i64) {
    let (x, y) = pad.centre();
    let from = y + GATE_RISE;
    cell.add(Layer::Metal1, Rect::new(pad.x0, pad.y0, pad.x1, from));
    riser(cell, kit, x, from, rail_y);
}

/// A source terminal and a well tie joined above the row, then up to the rail at `rail_y`.
pub fn source_and_tie_to_rail(cell: &mut Cell, kit: &Kit, source: Rect, tie: Rect, above: i64, rail_y: i64) {
    let strap = strap_height(kit);
    let (x, _) = source.centre();
    cell.add(Layer::Metal1, Rect::new(source.x0, source.y0, source.x1, above));
    cell.add(Layer::Metal1, Rect::new(tie.x0, tie.y0, tie.x1, above));
    cell.add(
        Layer::Metal1,
        Rect::new(
            source.x0.min(tie.x0),
            above - strap / 2,
            source.x1.max(tie.x1),
            above + strap / 2,
        ),
    );
    riser(cell, kit, x, above, rail_y);
}

/// An upright route on Metal4 between rows.
pub fn lane(cell: &mut Cell, kit: &Kit, x: i64, y0: i64, y1: i64) -> Rect {
    let width = kit.nm("Mn.a");
    let route = Rect::new(x - width / 2, y0.min(y1), x + width / 2, y0.max(y1));
    cell.add(LANE, route);
    route
}

/// An upright select track on Metal2.
pub fn track(cell: &mut Cell, kit: &Kit, x: i64, y0: i64, y1: i64) -> Rect {
    let width = kit.nm("Mn.a");
    let route = Rect::new(x - width / 2, y0, x + width / 2, y1);
    cell.add(TRACK, route);
    route
}

/// Distance from the right edge of a bottom plate to the centre of an exit stack beside it.
pub fn exit_offset(kit: &Kit) -> i64 {
    let m5_pad = primitives::stack_pad(kit, Layer::Metal5, Layer::Metal3, Layer::TopMetal1);
    kit.nm("Mn.f") + m5_pad / 2
}

/// Brings the top plate out beside the capacitor to a stack from Metal3 up to TopMetal1
/// at (`exit_x`, `hold_y`), and returns the stack's pads from Metal3 up.
pub fn plate_exit(cell: &mut Cell, kit: &Kit, capacitor: &Mim, exit_x: i64, hold_y: i64) -> Vec<(Layer, Rect)> {
    let top_pad = primitives::stack_pad(kit, Layer::TopMetal1, Layer::Metal3, Layer::TopMetal1);
    let stack = via_stack(cell, kit, exit_x, hold_y, Layer::Metal3, Layer::TopMetal1);

    // Leave the top plate level with the hold route where it reaches that high, else
    // along its top edge, and turn up to the exit stack. A small capacitor under a tall
    // device row ends below the hold route.
    let plate_y = hold_y.clamp(capacitor.top.y0 + top_pad / 2, capacitor.top.y1 - top_pad / 2);
    let (from, to) = if exit_x > capacitor.top.x1 {
        (capacitor.top.x1 - top_pad, exit_x)
    } else {
        (exit_x, capacitor.top.x0 + top_pad)
    };
    cell.add(
        Layer::TopMetal1,
        Rect::new(from, plate_y - top_pad / 2, to, plate_y + top_pad / 2),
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
    stack
}

/// Ties the bottom plate to the `vss` rail with stacks from Metal3 to Metal5 along it,
/// skipping the places within `LANE_CLEARANCE` of a lane at any of `lanes`.
pub fn plate_ties(cell: &mut Cell, kit: &Kit, plate: Rect, vss_y: i64, lanes: &[i64]) -> Result<usize, String> {
    let mut placed = 0;
    let mut x = plate.x0 + 1000;
    while x < plate.x1 - 1000 {
        if lanes.iter().all(|lane| (x - lane).abs() >= LANE_CLEARANCE) {
            via_stack(cell, kit, x, vss_y, Layer::Metal3, Layer::Metal5);
            placed += 1;
        }
        x += PLATE_TIE_PITCH / 2;
    }
    if placed == 0 {
        return Err("the bottom plate has no room for a tie to vss beside the lanes".to_string());
    }
    Ok(placed)
}

/// Joins two Metal3 pads on one line with a bar as tall as they are. A thinner route
/// between pads a few tens of nm apart leaves a notch that breaks M3.b.
pub fn bar_between(cell: &mut Cell, a: Rect, b: Rect) {
    let (left, right) = if a.x0 <= b.x0 { (a, b) } else { (b, a) };
    cell.add(
        Layer::Metal3,
        Rect::new(left.x0, left.y0.max(right.y0), right.x1, left.y1.min(right.y1)),
    );
}

/// Pads of a stack on one metal.
pub fn pad_on(stack: &[(Layer, Rect)], metal: Layer) -> Rect {
    stack
        .iter()
        .find(|(layer, _)| *layer == metal)
        .map(|(_, pad)| *pad)
        .expect("the stack reaches this metal")
}

/// Refuses a cell with shapes off the kit's grid.
pub fn on_grid(cell: &Cell, kit: &Kit) -> Result<(), String> {
    let off_grid = cell.off_grid(kit.grid_nm());
    if off_grid.is_empty() {
        Ok(())
    } else {
        Err(format!("shapes off the kit's grid: {off_grid:?}"))
    }
}

/// The column a cell is drawn for: its width and the x of the two lanes. The signal lane
/// carries `f1s` up from the signal stage-1 cell and then `outs`, and the reference lane,
/// at the mirror image of the signal lane, carries `f1r` and then `outr`.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Frame {
    pub width: i64,
    pub signal_lane: i64,
    pub reference_lane: i64,
}

impl Frame {
    pub fn new(width: i64, signal_lane: i64) -> Frame {
        Frame {
            width,
            signal_lane,
            reference_lane: width - signal_lane,
        }
    }
}

/// The width to draw a cell at, its natural width alone or the frame's when that is
/// wide enough.
pub fn width_in(frame: Option<Frame>, natural: i64) -> Result<i64, String> {
    match frame {
        None => Ok(natural),
        Some(frame) if frame.width >= natural => Ok(frame.width),
        Some(frame) => Err(format!(
            "the column is {} um wide and the cell needs {} um",
            frame.width as f64 / 1000.0,
            natural as f64 / 1000.0
        )),
    }
}

/// What the column needs to know of a drawn cell.
#[derive(Clone, Debug)]
pub struct Footprint {
    pub width: i64,
    pub height: i64,
    pub rails: Vec<Rail>,
    pub tracks: Vec<(String, Rect)>,
    pub lanes: Vec<(String, Rect)>,
    pub oxide: Option<(i64, i64)>,
}
