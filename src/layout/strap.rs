//! The select bus under the columns. Each strap cell carries all sixteen tracks and drops
//! one column's pair onto that column's upright tracks. The end cell at the right ties
//! the stage-2 selects to the last pair and carries every rail of the column to the
//! array's right edge. Neither holds a device.

use super::blocks::{self, track, Rail, EDGE, SEL_TRACK, TRACK_PITCH};
use super::primitives::{self, round_up, via_stack};
use super::{Cell, Rect};
use crate::kit::{Kit, Layer};

pub const END_NAME: &str = "strap_end";

pub fn strap_name(channel: usize) -> String {
    format!("sel_strap_{channel}")
}

/// Names of the bus tracks from the bottom up: sel[0], selb[0], sel[1], ...
pub fn bus_names(channels: usize) -> Vec<String> {
    (0..channels)
        .flat_map(|k| [format!("sel[{k}]"), format!("selb[{k}]")])
        .collect()
}

/// The bus tracks and the height of the strap row. The pitch leaves a via's pad clear of
/// the tracks on either side.
pub fn bus(kit: &Kit, channels: usize) -> (Vec<Rail>, i64) {
    let grid = kit.grid_nm();
    let width = kit.nm("Mn.a");
    let pad = primitives::stack_pad(kit, Layer::Metal3, Layer::Metal2, Layer::Metal3);
    let pitch = round_up(pad / 2 + kit.nm("Mn.b") + width / 2 + primitives::SLACK, grid);
    let tracks: Vec<Rail> = bus_names(channels)
        .iter()
        .enumerate()
        .map(|(i, name)| {
            let y0 = EDGE + i as i64 * pitch;
            Rail::new(name, y0, y0 + width)
        })
        .collect();
    let top = tracks.last().map_or(EDGE, |t| t.y1);
    (tracks, round_up(top + EDGE, 2 * grid))
}

/// The strap of `channel`: the whole bus, and the column's pair from its bus tracks up to
/// the top edge at the x of the stage-1 cells' select tracks.
pub fn sel_strap(kit: &Kit, channels: usize, channel: usize, width: i64) -> Result<Cell, String> {
    if channel >= channels {
        return Err(format!("no channel {channel} in an array of {channels}"));
    }
    let mut cell = Cell::new(&strap_name(channel));
    let (tracks, height) = bus(kit, channels);
    cell.outline = Rect::new(0, 0, width, height);
    blocks::draw_rails(&mut cell, width, &tracks, true);

    for (bus_track, x) in [
        (&tracks[2 * channel], SEL_TRACK),
        (&tracks[2 * channel + 1], SEL_TRACK + TRACK_PITCH),
    ] {
        let y = bus_track.centre();
        via_stack(&mut cell, kit, x, y, Layer::Metal2, Layer::Metal3);
        let pad = primitives::stack_pad(kit, Layer::Metal2, Layer::Metal2, Layer::Metal3);
        track(&mut cell, kit, x, y - pad / 2, height);
    }
    blocks::on_grid(&cell, kit)?;
    Ok(cell)
}

/// Width of the end cell: the two upright tracks and their edges.
pub fn end_width() -> i64 {
    2 * SEL_TRACK + TRACK_PITCH
}

/// The end of the bus, as tall as the column. `rails` are every rail of the rows above
/// the strap row in the column's heights, which the cell carries across. The upright
/// tracks take `sel` of the last channel to every `xfer` rail and `selb` to every `xferb`.
pub fn strap_end(kit: &Kit, channels: usize, rails: &[Rail], height: i64) -> Result<Cell, String> {
    let mut cell = Cell::new(END_NAME);
    let width = end_width();
    let (tracks, _) = bus(kit, channels);
    cell.outline = Rect::new(0, 0, width, height);
    blocks::draw_rails(&mut cell, width, &tracks, false);
    blocks::draw_rails(&mut cell, width, rails, false);

    let last = channels - 1;
    for (bus_track, rail, x) in [
        (&tracks[2 * last], "xfer", SEL_TRACK),
        (&tracks[2 * last + 1], "xferb", SEL_TRACK + TRACK_PITCH),
    ] {
        let reached: Vec<&Rail> = rails.iter().filter(|r| r.name == rail).collect();
        let Some(top) = reached.iter().map(|r| r.centre()).max() else {
            return Err(format!("the column has no {rail} rail for the end cell to reach"));
        };
        let from = bus_track.centre();
        via_stack(&mut cell, kit, x, from, Layer::Metal2, Layer::Metal3);
        for r in &reached {
            via_stack(&mut cell, kit, x, r.centre(), Layer::Metal2, Layer::Metal3);
        }
        track(&mut cell, kit, x, from, top);
        cell.label(Layer::Metal3, &bus_track.name, width / 2, from);
    }
    blocks::on_grid(&cell, kit)?;
    Ok(cell)
}
