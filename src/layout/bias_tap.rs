//! The bias tap at the left end of the rows: the master mirror, a diode-connected PMOS
//! fed from `ibias`, drawn in the device band of the stage-1 signal row. Upright tracks
//! join the `vss` and `vdd` rails of every row and the `vbp` rails of both stage-1 rows,
//! and the cell carries the bus and every rail across to the array's left edge.

use super::blocks::{
    self, gate_to_rail, row_base, source_and_tie_to_rail, track, well_around, Rail, EDGE, GATE_RISE, SEL_TRACK,
    TIE_HEIGHT, TRACK_PITCH,
};
use super::primitives::{mos, round_up, tie, via_stack, Polarity};
use super::{Cell, Rect};
use crate::kit::{Kit, Layer};
use crate::sizing::Sizing;

pub const NAME: &str = "bias_tap";

/// Ports in the order of the netlist's subcircuit.
pub const PORTS: [&str; 3] = ["vdd", "vss", "vbp"];

/// A row of the column as the bias tap sees it: where it starts, its rails in the
/// column's heights, and its oxide band.
pub struct RowEdge {
    pub y: i64,
    pub rails: Vec<Rail>,
    pub oxide: Option<(i64, i64)>,
}

/// Draws the tap beside `rows`, with the strap row's `bus` under them and the column
/// `height` tall. The master sits in the row `home`, whose band must not narrow with the
/// reference scale n (review F8).
pub fn draw(
    kit: &Kit,
    sizing: &Sizing,
    rows: &[RowEdge],
    home: usize,
    bus: &[Rail],
    height: i64,
) -> Result<Cell, String> {
    let mut cell = Cell::new(NAME);
    let grid = kit.grid_nm();
    let first = rows.get(home).ok_or("the bias tap's row is not in the column")?;
    let base = row_base(kit);
    let row = first.y + base.row;

    // well tie and master, right of the three upright tracks
    let tracks_x = [SEL_TRACK, SEL_TRACK + TRACK_PITCH, SEL_TRACK + 2 * TRACK_PITCH];
    let enclosure = kit.nm("NW.c1").max(kit.nm("NW.e1"));
    let tie_x = tracks_x[2] + TRACK_PITCH + enclosure;
    let well_tie = Rect::new(tie_x, row, tie_x + kit.min_width_nm(), row + TIE_HEIGHT);
    let tie_metal = tie(&mut cell, kit, false, well_tie);
    let master = mos(
        &mut cell,
        kit,
        Polarity::P,
        sizing.master(),
        well_tie.x1 + blocks::p_to_tie(kit),
        row,
    );
    let well = well_around(kit, &[well_tie, master.activ], &[&master]);
    cell.add(Layer::NWell, well);
    let ptap_x = well.x1 + kit.nm("NW.d1") + blocks::DEVICE_GAP;
    let ptap = Rect::new(ptap_x, row, ptap_x + kit.min_width_nm(), row + TIE_HEIGHT);
    let ptap_metal = tie(&mut cell, kit, true, ptap);
    let width = round_up(ptap.x1 + 2 * EDGE, 2 * grid);
    cell.outline = Rect::new(0, 0, width, height);

    // the bus and every rail pass across
    let mut rails: Vec<Rail> = bus.to_vec();
    for r in rows {
        rails.extend(r.rails.iter().cloned());
    }
    blocks::draw_rails(&mut cell, width, &rails, false);
    let find = |name: &str| -> Vec<i64> {
        rows.iter()
            .flat_map(|r| r.rails.iter())
            .filter(|rail| rail.name == name)
            .map(|rail| rail.centre())
            .collect()
    };
    let own = |name: &str| -> Result<i64, String> {
        first
            .rails
            .iter()
            .find(|rail| rail.name == name)
            .map(|rail| rail.centre())
            .ok_or(format!("the master's row has no {name} rail"))
    };

    // vss: the substrate tie; vdd: source and well tie; vbp: gate and drain above the device
    blocks::drop_to(&mut cell, kit, ptap_metal, own("vss")?, Layer::Metal3);
    source_and_tie_to_rail(
        &mut cell,
        kit,
        master.left,
        tie_metal,
        master.activ.y1 + GATE_RISE,
        own("vdd")?,
    );
    let pad = master.gate_pad;
    cell.add(
        Layer::Metal1,
        Rect::new(master.right.x0, master.right.y0, master.right.x1, pad.y1),
    );
    cell.add(Layer::Metal1, Rect::new(pad.x0, pad.y0, master.right.x1, pad.y1));
    gate_to_rail(&mut cell, kit, pad, own("vbp")?);

    // upright tracks joining the rails of every row
    for (name, x) in [("vss", tracks_x[0]), ("vdd", tracks_x[1]), ("vbp", tracks_x[2])] {
        let ys = find(name);
        let (Some(low), Some(high)) = (ys.iter().min(), ys.iter().max()) else {
            return Err(format!("the column has no {name} rail"));
        };
        for y in &ys {
            via_stack(&mut cell, kit, x, *y, Layer::Metal2, Layer::Metal3);
        }
        let drawn = track(&mut cell, kit, x, *low, *high);
        cell.label(Layer::Metal2, name, x, drawn.centre().1);
    }

    // each row's oxide across the width; the master lies inside its own row's
    for r in rows {
        if let Some((y0, y1)) = r.oxide {
            cell.add(Layer::ThickGateOx, Rect::new(0, y0, width, y1));
        }
    }
    match first.oxide {
        Some((y0, y1)) if y0 <= well.y0 && y1 >= well.y1 => {}
        _ => return Err("the master's well does not fit in its row's oxide band".to_string()),
    }

    blocks::on_grid(&cell, kit)?;
    Ok(cell)
}
