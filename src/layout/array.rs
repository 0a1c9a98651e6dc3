//! The array: the columns of the floorplan abutted side by side between the bias tap and
//! the end cell, a p+ guard ring on vss around them, and the ports carried over the ring
//! to the array's edges. No wire joins two cells except through their abutting edges, so
//! the channel count is only the number of columns placed.

use super::blocks::{lane, Rail, EDGE, LANE, RAIL};
use super::column::{self, Column};
use super::primitives::{contact_rows, via_stack};
use super::{Cell, Instance, Rect};
use crate::kit::{Kit, Layer};
use crate::sizing::Sizing;

pub const NAME: &str = "sampler_array";

/// Space from the cells to the guard ring. Nearer, the oxide bands that end at the bias
/// tap's left edge break TGO.b (review F9).
pub const RING_GAP: i64 = 500;
/// Space from the ring to the array's outline, which the ports cross.
const RING_OUTSIDE: i64 = EDGE;

/// The array's drawing: every leaf cell, the top cell that places them, and where the
/// ring and the cells lie in it.
#[derive(Debug)]
pub struct Array {
    pub cells: Vec<Cell>,
    pub top: Cell,
    pub column: Column,
    pub core: Rect,
    pub ring: Rect,
}

/// Draws the array of `channels` channels at `sizing`.
pub fn draw(kit: &Kit, sizing: &Sizing, channels: usize) -> Result<Array, String> {
    let (cells, column) = column::build(kit, sizing, channels)?;
    let mut top = Cell::new(NAME);
    let ring_width = kit.min_width_nm();
    let margin = RING_OUTSIDE + ring_width + RING_GAP;
    let width = column.frame.width;

    // cells from the left: bias tap, the columns, the end cell
    let place = |top: &mut Cell, cell: &str, x: i64, y: i64, cell_width: i64, mirrored: bool| {
        top.instances.push(Instance {
            cell: cell.to_string(),
            x,
            y,
            width: cell_width,
            mirrored,
        });
    };
    place(
        &mut top,
        super::bias_tap::NAME,
        margin,
        margin,
        column.bias_width,
        false,
    );
    let first = margin + column.bias_width;
    for k in 0..channels {
        let x = first + k as i64 * width;
        place(&mut top, &super::strap::strap_name(k), x, margin, width, false);
        for row in &column.rows {
            place(&mut top, &row.cell, x, margin + row.y, width, row.mirrored);
        }
    }
    let end_x = first + channels as i64 * width;
    place(&mut top, super::strap::END_NAME, end_x, margin, column.end_width, false);

    let core = Rect::new(margin, margin, end_x + column.end_width, margin + column.height);
    let ring = core.grow(RING_GAP + ring_width);
    top.outline = ring.grow(RING_OUTSIDE);
    guard_ring(&mut top, kit, ring, ring_width);

    // ports on the left edge, the vss rails also tied to the ring on both sides
    let rails = shifted_rails(&column, margin);
    for rail in &rails {
        let Some(port) = port_of(&rail.row, &rail.rail.name) else {
            continue;
        };
        let (y0, y1) = (rail.rail.y0, rail.rail.y1);
        top.add(RAIL, Rect::new(top.outline.x0, y0, core.x0, y1));
        top.label(RAIL, &port, top.outline.x0 + RING_OUTSIDE / 2, (y0 + y1) / 2);
        if port == "vss" {
            top.add(RAIL, Rect::new(core.x1, y0, ring.x1, y1));
            for x in [ring.x0 + ring_width / 2, ring.x1 - ring_width / 2] {
                via_stack(&mut top, kit, x, (y0 + y1) / 2, Layer::Metal1, Layer::Metal3);
            }
        }
    }
    for bus in &column.bus {
        let (y0, y1) = (bus.y0 + margin, bus.y1 + margin);
        top.add(RAIL, Rect::new(top.outline.x0, y0, core.x0, y1));
        top.label(RAIL, &bus.name, top.outline.x0 + RING_OUTSIDE / 2, (y0 + y1) / 2);
    }

    // outputs on the top edge, and the probes of the benches on the lanes and hold routes
    let (lane_top, outline_top) = (core.y1, top.outline.y1);
    let (signal, reference) = (column.frame.signal_lane, column.frame.reference_lane);
    let stage1 = |name: &str| column.rows.iter().find(|r| r.cell == name).expect("a stage-1 row");
    let (reference_row, signal_row) = (stage1(super::sh_cell::REFERENCE_NAME), stage1(super::sh_cell::NAME));
    let hold_of = |name: &str| -> Result<(i64, i64), String> {
        cells
            .iter()
            .find(|c| c.name == name)
            .and_then(|c| c.labels.iter().find(|l| l.text == "hold" && l.layer == RAIL))
            .map(|l| (l.x, l.y))
            .ok_or(format!("{name} has no hold label on Metal3"))
    };
    let (signal_hold, reference_hold) = (hold_of(super::sh_cell::NAME)?, hold_of(super::sh_cell::REFERENCE_NAME)?);
    // The follower probes sit just below the stage-1 cells' top edges, on their lanes
    let below_edge = 200;
    for k in 0..channels {
        let x = first + k as i64 * width;
        for (port, lane_x) in [(format!("outs[{k}]"), signal), (format!("outr[{k}]"), reference)] {
            lane(&mut top, kit, x + lane_x, lane_top, outline_top);
            top.label(LANE, &port, x + lane_x, outline_top - RING_OUTSIDE / 2);
        }
        let signal_top = margin + signal_row.y + signal_row.height();
        let reference_top = margin + reference_row.y + reference_row.height();
        top.label(LANE, &format!("f1s[{k}]"), x + signal, signal_top - below_edge);
        top.label(LANE, &format!("f1r[{k}]"), x + reference, reference_top - below_edge);
        top.label(
            RAIL,
            &format!("h1s[{k}]"),
            x + signal_hold.0,
            margin + signal_row.y + signal_hold.1,
        );
        top.label(
            RAIL,
            &format!("h1r[{k}]"),
            x + reference_hold.0,
            margin + reference_row.y + reference_hold.1,
        );
    }

    Ok(Array {
        cells,
        top,
        column,
        core,
        ring,
    })
}

/// A rail of the column in the array's heights, with the row it belongs to.
struct PlacedRail {
    row: String,
    rail: Rail,
}

fn shifted_rails(column: &Column, margin: i64) -> Vec<PlacedRail> {
    column
        .rows
        .iter()
        .flat_map(|row| {
            row.rails().into_iter().map(move |rail| PlacedRail {
                row: row.role.to_string(),
                rail: rail.shifted(margin),
            })
        })
        .collect()
}

/// The array's port on a rail, where the rail is one.
fn port_of(role: &str, rail: &str) -> Option<String> {
    let port = match (role, rail) {
        (_, "vdd") => "vdd",
        (_, "vss") => "vss",
        ("stage-1 reference", "in") => "vref",
        ("stage-1 signal", "in") => "vin",
        ("stage-1 reference" | "stage-1 signal", "vbp") => "ibias",
        _ => return None,
    };
    Some(port.to_string())
}

/// A closed p+ ring of `width` Activ whose outer edge is `outer`, with contacts and Metal1
/// along every side and pSD over each side.
fn guard_ring(cell: &mut Cell, kit: &Kit, outer: Rect, width: i64) {
    let inner = outer.grow(-width);
    let sides = [
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
        Rect::new(inner.x0, outer.y0, inner.x1, inner.y0),
        Rect::new(inner.x0, inner.y1, inner.x1, outer.y1),
    ];
    let (cont, margin) = (kit.nm("Cnt.a"), kit.nm("Cnt.c"));
    for (i, side) in sides.iter().enumerate() {
        cell.add(Layer::Activ, *side);
        let upright = i < 2;
        let (from, to) = if upright {
            (side.y0, side.y1)
        } else {
            (side.x0, side.x1)
        };
        for at in contact_rows(kit, from, to) {
            let contact = if upright {
                Rect::new(side.x0 + margin, at, side.x0 + margin + cont, at + cont)
            } else {
                Rect::new(at, side.y0 + margin, at + cont, side.y0 + margin + cont)
            };
            cell.add(Layer::Cont, contact);
        }
        // Metal1 as wide as the Activ, so that the sides meet at the corners without a notch
        cell.add(Layer::Metal1, *side);
    }
    let implant = kit.nm("pSD.c1");
    for side in sides {
        cell.add(Layer::PSd, side.grow(implant));
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::KIT_NAME;
    use crate::netlist::array_ports;

    fn sizing() -> Sizing {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/data/sizing.toml")).unwrap();
        toml::from_str(&text).unwrap()
    }

    fn kit() -> Kit {
        Kit::from_env(KIT_NAME).unwrap()
    }

    #[test]
    fn every_port_and_probe_is_labelled_in_the_top_cell() {
        for channels in [1, 8, 16] {
            let array = draw(&kit(), &sizing(), channels).unwrap();
            let labels: Vec<&str> = array.top.labels.iter().map(|l| l.text.as_str()).collect();
            for port in array_ports(channels) {
                assert!(labels.contains(&port.as_str()), "{port} of {channels} channels");
            }
            for k in 0..channels {
                for probe in ["h1s", "h1r", "f1s", "f1r"] {
                    let name = format!("{probe}[{k}]");
                    assert_eq!(labels.iter().filter(|l| **l == name).count(), 1, "{name}");
                }
            }
            // every label lies inside the array's outline
            assert!(array
                .top
                .labels
                .iter()
                .all(|l| array.top.outline.contains(&Rect::new(l.x, l.y, l.x, l.y))));
        }
    }

    #[test]
    fn the_columns_abut_between_the_ends() {
        let array = draw(&kit(), &sizing(), 8).unwrap();
        let instances = &array.top.instances;
        assert_eq!(instances.len(), 8 * 5 + 2);
        let width = array.column.frame.width;
        let first = instances[0].x + array.column.bias_width;
        for (k, column) in instances[1..41].chunks(5).enumerate() {
            assert!(column
                .iter()
                .all(|i| i.x == first + k as i64 * width && i.width == width));
            assert_eq!(column[0].cell, format!("sel_strap_{k}"));
            let mirrored: Vec<bool> = column.iter().map(|i| i.mirrored).collect();
            assert_eq!(mirrored, [false, false, false, false, true]);
        }
        assert_eq!(instances[41].x, first + 8 * width);
        assert_eq!(array.core.x1, instances[41].x + array.column.end_width);
    }

    #[test]
    fn the_ring_is_closed_around_the_cells() {
        let kit = kit();
        let array = draw(&kit, &sizing(), 8).unwrap();
        let width = kit.min_width_nm();
        let inner = array.ring.grow(-width);
        assert!(inner.contains(&array.core.grow(RING_GAP)));
        assert!(array.top.outline.contains(&array.ring));
        for layer in [Layer::Activ, Layer::Metal1] {
            let sides: Vec<Rect> = array
                .top
                .on(layer)
                .filter(|r| array.ring.contains(r) && !r.overlaps(&inner))
                .filter(|r| r.width().max(r.height()) > 10 * width)
                .copied()
                .collect();
            // four sides that tile the ring without overlap leave no gap
            assert_eq!(sides.len(), 4, "{layer:?}");
            for (i, a) in sides.iter().enumerate() {
                assert!(sides[i + 1..].iter().all(|b| !a.overlaps(b)), "{layer:?}");
            }
            let covered: i128 = sides.iter().map(|r| r.area_nm2()).sum();
            assert_eq!(covered, array.ring.area_nm2() - inner.area_nm2(), "{layer:?}");
        }
    }

    #[test]
    fn no_channel_is_refused() {
        assert!(draw(&kit(), &sizing(), 0).unwrap_err().contains("at least one channel"));
    }
}
