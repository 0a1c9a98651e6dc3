//! The column of one channel and the cells at the ends of the rows, drawn to one width
//! and one set of heights. The column is drawn twice: once to learn the widest cell and
//! the hold cell's room on either side of the signal lane, and again with every cell at
//! that width and both lanes in place.

use std::fmt::Write as _;

use super::bias_tap::{self, RowEdge};
use super::blocks::{self, Footprint, Frame, Rail, LANE_CLEARANCE};
use super::hold_cell;
use super::primitives::round_up;
use super::sh_cell::{self, Stage1};
use super::strap;
use super::Cell;
use crate::kit::Kit;
use crate::sizing::Sizing;

/// A row of the column from the bottom up.
#[derive(Clone, Debug)]
pub struct Row {
    pub role: &'static str,
    pub cell: String,
    pub y: i64,
    pub mirrored: bool,
    pub footprint: Footprint,
}

impl Row {
    /// The row's rails in the column's heights, named as the array's nets.
    pub fn rails(&self) -> Vec<Rail> {
        self.footprint.rails.iter().map(|r| r.shifted(self.y)).collect()
    }

    pub fn height(&self) -> i64 {
        self.footprint.height
    }
}

#[derive(Debug)]
pub struct Column {
    pub frame: Frame,
    pub strap_height: i64,
    pub bus: Vec<Rail>,
    pub rows: Vec<Row>,
    pub height: i64,
    pub bias_width: i64,
    pub end_width: i64,
    pub channels: usize,
}

/// Every cell of the array's floorplan, with the column they were drawn for.
pub fn build(kit: &Kit, sizing: &Sizing, channels: usize) -> Result<(Vec<Cell>, Column), String> {
    if channels == 0 {
        return Err("an array needs at least one channel".to_string());
    }
    let grid = kit.grid_nm();

    // First pass: natural widths, and the room of the hold cell on either side of the
    // signal lane. The lane goes as far right as the hold cell allows, which puts its
    // mirror image, the reference lane, as far left, so that f1r passes outs at a distance.
    let signal = sh_cell::draw(kit, sizing, Stage1::Signal, None).map_err(|e| format!("{}: {e}", sh_cell::NAME))?;
    let reference =
        sh_cell::draw(kit, sizing, Stage1::Reference, None).map_err(|e| format!("{}: {e}", sh_cell::REFERENCE_NAME))?;
    let (left, right) = hold_cell::lane_room(kit, sizing).map_err(|e| format!("{}: {e}", hold_cell::NAME))?;
    let width = [
        signal.footprint.width,
        reference.footprint.width,
        left + right,
        2 * right + LANE_CLEARANCE,
        strap::end_width(),
    ]
    .into_iter()
    .max()
    .expect("widths");
    let width = round_up(width, 2 * grid);
    let lane = width - right;
    let frame = Frame::new(width, lane);

    // second pass at the column's width
    let signal =
        sh_cell::draw(kit, sizing, Stage1::Signal, Some(frame)).map_err(|e| format!("{}: {e}", sh_cell::NAME))?;
    let reference = sh_cell::draw(kit, sizing, Stage1::Reference, Some(frame))
        .map_err(|e| format!("{}: {e}", sh_cell::REFERENCE_NAME))?;
    let (hold_cell, hold) =
        hold_cell::draw(kit, sizing, lane, Some(frame)).map_err(|e| format!("{}: {e}", hold_cell::NAME))?;

    // rows from the bottom up
    let (bus, strap_height) = strap::bus(kit, channels);
    let mut rows = Vec::new();
    let mut y = strap_height;
    for (role, cell, mirrored, footprint) in [
        (
            "stage-1 reference",
            sh_cell::REFERENCE_NAME,
            false,
            reference.footprint.clone(),
        ),
        ("stage-1 signal", sh_cell::NAME, false, signal.footprint.clone()),
        ("stage-2 signal", hold_cell::NAME, false, hold.clone()),
        ("stage-2 reference", hold_cell::NAME, true, hold.clone()),
    ] {
        let height = footprint.height;
        rows.push(Row {
            role,
            cell: cell.to_string(),
            y,
            mirrored,
            footprint,
        });
        y += height;
    }
    let height = y;

    // the strap row and the ends
    let mut cells = vec![reference.cell, signal.cell, hold_cell];
    for k in 0..channels {
        cells.push(strap::sel_strap(kit, channels, k, width).map_err(|e| format!("{}: {e}", strap::strap_name(k)))?);
    }
    let rails: Vec<Rail> = rows.iter().flat_map(|r| r.rails()).collect();
    cells.push(strap::strap_end(kit, channels, &rails, height).map_err(|e| format!("{}: {e}", strap::END_NAME))?);
    let edges: Vec<RowEdge> = rows
        .iter()
        .map(|r| RowEdge {
            y: r.y,
            rails: r.rails(),
            oxide: r.footprint.oxide.map(|(a, b)| (a + r.y, b + r.y)),
        })
        .collect();
    let signal_row = rows.iter().position(|r| r.cell == sh_cell::NAME).expect("a signal row");
    let bias = bias_tap::draw(kit, sizing, &edges, signal_row, &bus, height)
        .map_err(|e| format!("{}: {e}", bias_tap::NAME))?;
    let bias_width = bias.outline.width();
    cells.push(bias);

    let column = Column {
        frame,
        strap_height,
        bus,
        rows,
        height,
        bias_width,
        end_width: strap::end_width(),
        channels,
    };
    Ok((cells, column))
}

fn um(nm: i64) -> String {
    format!("{:.2}", nm as f64 / 1000.0)
}

impl Column {
    /// The floorplan's figures as reStructuredText tables.
    pub fn report(&self, sizing_path: &str) -> String {
        let mut text = String::new();
        let _ = writeln!(
            text,
            ".. Generated by `slate layout --report` from {sizing_path}. Do not edit; run `make floorplan`.\n"
        );
        let _ = writeln!(text, "Column figures\n--------------\n");
        let _ = writeln!(
            text,
            "The column is {} um wide and {} um tall, the strap row included. The bias tap is {} um wide and the end cell {} um. The signal lane is at x = {} um and the reference lane at x = {} um. The select tracks are at x = {} um (`sel`) and {} um (`selb`).\n",
            um(self.frame.width),
            um(self.height),
            um(self.bias_width),
            um(self.end_width),
            um(self.frame.signal_lane),
            um(self.frame.reference_lane),
            um(blocks::SEL_TRACK),
            um(blocks::SEL_TRACK + blocks::TRACK_PITCH),
        );

        let _ = writeln!(
            text,
            ".. list-table:: Rows from the bottom, heights in um\n   :header-rows: 1\n"
        );
        let _ = writeln!(
            text,
            "   * - Row\n     - Cell\n     - Bottom\n     - Height\n     - Mirrored"
        );
        let _ = writeln!(
            text,
            "   * - select bus\n     - sel_strap_0 to sel_strap_{}\n     - 0.00\n     - {}\n     - no",
            self.channels - 1,
            um(self.strap_height)
        );
        for row in &self.rows {
            let _ = writeln!(
                text,
                "   * - {}\n     - {}\n     - {}\n     - {}\n     - {}",
                row.role,
                row.cell,
                um(row.y),
                um(row.height()),
                if row.mirrored { "yes" } else { "no" }
            );
        }
        text.push('\n');

        let _ = writeln!(
            text,
            ".. list-table:: Rails on Metal3, centres in um from the bottom of the column\n   :header-rows: 1\n"
        );
        let _ = writeln!(text, "   * - Row\n     - Rail\n     - Net\n     - Centre\n     - Width");
        for row in &self.rows {
            for rail in &row.footprint.rails {
                let net = net_of(row.role, &rail.name);
                let _ = writeln!(
                    text,
                    "   * - {}\n     - {}\n     - {}\n     - {}\n     - {}",
                    row.role,
                    rail.name,
                    net,
                    um(rail.centre() + row.y),
                    um(rail.y1 - rail.y0)
                );
            }
        }
        text.push('\n');

        let _ = writeln!(
            text,
            ".. list-table:: Upright routes, x in um from the left of the column\n   :header-rows: 1\n"
        );
        let _ = writeln!(text, "   * - Route\n     - Layer\n     - x\n     - From\n     - To");
        let signal = um(self.frame.signal_lane);
        let reference = um(self.frame.reference_lane);
        let sel = um(blocks::SEL_TRACK);
        let selb = um(blocks::SEL_TRACK + blocks::TRACK_PITCH);
        for (route, layer, x, from, to) in [
            (
                "sel[k]",
                "Metal2",
                sel.as_str(),
                "its bus track",
                "stage-1 signal, past its last via",
            ),
            (
                "selb[k]",
                "Metal2",
                selb.as_str(),
                "its bus track",
                "stage-1 signal, past its last via",
            ),
            (
                "f1r[k]",
                "Metal4",
                reference.as_str(),
                "stage-1 reference output",
                "stage-2 reference input",
            ),
            (
                "f1s[k]",
                "Metal4",
                signal.as_str(),
                "stage-1 signal output",
                "stage-2 signal input",
            ),
            (
                "outs[k]",
                "Metal4",
                signal.as_str(),
                "stage-2 signal hold node",
                "top edge",
            ),
            (
                "outr[k]",
                "Metal4",
                reference.as_str(),
                "stage-2 reference hold node",
                "top edge",
            ),
        ] {
            let _ = writeln!(
                text,
                "   * - {route}\n     - {layer}\n     - {x}\n     - {from}\n     - {to}"
            );
        }
        text
    }
}

/// The array's net on a rail of a row.
fn net_of(role: &str, rail: &str) -> &'static str {
    match (role, rail) {
        (_, "vdd") => "vdd",
        (_, "vss") => "vss",
        (_, "vbp") => "ibias",
        ("stage-1 reference", "in") => "vref",
        ("stage-1 signal", "in") => "vin",
        (_, "xfer") => "sel[7]",
        (_, "xferb") => "selb[7]",
        _ => "?",
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Layer, KIT_NAME};
    use crate::layout::Rect;

    fn sizing(path: &str) -> Sizing {
        let text = std::fs::read_to_string(format!("{}/{path}", env!("CARGO_MANIFEST_DIR"))).unwrap();
        toml::from_str(&text).unwrap()
    }

    fn kit() -> Kit {
        Kit::from_env(KIT_NAME).unwrap()
    }

    fn cell<'a>(cells: &'a [Cell], name: &str) -> &'a Cell {
        cells
            .iter()
            .find(|c| c.name == name)
            .unwrap_or_else(|| panic!("no {name}"))
    }

    /// Upright Metal4 shapes centred on `x`.
    fn lanes_at(cell: &Cell, x: i64) -> Vec<Rect> {
        let width = kit().nm("Mn.a");
        cell.on(Layer::Metal4)
            .filter(|r| r.width() == width && r.centre().0 == x)
            .copied()
            .collect()
    }

    #[test]
    fn every_cell_is_drawn_at_the_column_width() {
        for path in ["data/sizing.toml", "data/starting_sizing.toml"] {
            let (cells, column) = build(&kit(), &sizing(path), 8).unwrap();
            assert_eq!(cells.len(), 3 + 8 + 2, "{path}");
            for name in ["sh_cell_ref", "sh_cell", "hold_cell", "sel_strap_0", "sel_strap_7"] {
                assert_eq!(cell(&cells, name).outline.width(), column.frame.width, "{name}");
            }
            let rows: i64 = column.rows.iter().map(|r| r.height()).sum();
            assert_eq!(column.height, column.strap_height + rows);
            assert_eq!(cell(&cells, "strap_end").outline.height(), column.height);
            assert_eq!(cell(&cells, "bias_tap").outline.height(), column.height);
            assert_eq!(
                column.frame.signal_lane + column.frame.reference_lane,
                column.frame.width
            );
        }
    }

    #[test]
    fn lanes_meet_at_every_row_edge() {
        let (cells, column) = build(&kit(), &sizing("data/sizing.toml"), 8).unwrap();
        let (signal, reference) = (column.frame.signal_lane, column.frame.reference_lane);
        let reference_cell = cell(&cells, "sh_cell_ref");
        let signal_cell = cell(&cells, "sh_cell");
        let hold = cell(&cells, "hold_cell");
        let top = |c: &Cell, x: i64| lanes_at(c, x).iter().any(|r| r.y1 == c.outline.y1);
        let bottom = |c: &Cell, x: i64| lanes_at(c, x).iter().any(|r| r.y0 == 0);

        // f1r from the reference cell through the signal cell and the hold cell
        assert!(top(reference_cell, reference) && !top(reference_cell, signal));
        assert!(bottom(signal_cell, reference) && top(signal_cell, reference));
        assert!(!bottom(signal_cell, signal) && top(signal_cell, signal));
        assert!(bottom(hold, signal) && bottom(hold, reference));
        assert!(top(hold, signal) && top(hold, reference));

        // In the hold cell, the input and the output share the signal lane in two pieces.
        let pieces = lanes_at(hold, signal);
        assert_eq!(pieces.len(), 2, "{pieces:?}");
        assert!(pieces[0].y1 < pieces[1].y0 || pieces[1].y1 < pieces[0].y0);
    }

    #[test]
    fn each_strap_drops_only_its_own_pair() {
        let (cells, column) = build(&kit(), &sizing("data/sizing.toml"), 8).unwrap();
        for k in 0..8 {
            let strap = cell(&cells, &format!("sel_strap_{k}"));
            let vias: Vec<i64> = strap.on(Layer::Via2).map(|r| r.centre().1).collect();
            let wanted = [column.bus[2 * k].centre(), column.bus[2 * k + 1].centre()];
            assert_eq!(vias, wanted, "sel_strap_{k}");
        }
    }

    #[test]
    fn the_end_cell_ties_the_last_pair_to_the_stage2_rails() {
        let (cells, column) = build(&kit(), &sizing("data/sizing.toml"), 8).unwrap();
        let end = cell(&cells, "strap_end");
        let rails: Vec<Rail> = column.rows.iter().flat_map(|r| r.rails()).collect();
        let via_ys = |x: i64| -> Vec<i64> {
            let mut ys: Vec<i64> = end
                .on(Layer::Via2)
                .filter(|r| r.centre().0 == x)
                .map(|r| r.centre().1)
                .collect();
            ys.sort();
            ys
        };
        for (bus, rail, x) in [
            (14, "xfer", blocks::SEL_TRACK),
            (15, "xferb", blocks::SEL_TRACK + blocks::TRACK_PITCH),
        ] {
            let mut wanted = vec![column.bus[bus].centre()];
            wanted.extend(rails.iter().filter(|r| r.name == rail).map(|r| r.centre()));
            wanted.sort();
            assert_eq!(via_ys(x), wanted, "{rail}");
        }
    }

    #[test]
    fn the_bias_tap_carries_every_rail_of_the_column() {
        let (cells, column) = build(&kit(), &sizing("data/sizing.toml"), 8).unwrap();
        let tap = cell(&cells, "bias_tap");
        let width = tap.outline.width();
        let crossing: Vec<(i64, i64)> = tap
            .on(Layer::Metal3)
            .filter(|r| r.x0 == 0 && r.x1 == width)
            .map(|r| (r.y0, r.y1))
            .collect();
        for rail in column
            .rows
            .iter()
            .flat_map(|r| r.rails())
            .chain(column.bus.iter().cloned())
        {
            assert!(crossing.contains(&(rail.y0, rail.y1)), "{} at {}", rail.name, rail.y0);
        }
        assert_eq!(tap.on(Layer::GatPoly).count(), 2, "one master with its head");
    }

    #[test]
    fn large_c2_and_narrow_reference_bands_are_drawn() {
        // C2 takes the room left of the signal lane, and the column widens for it (review F7)
        for c2_ff in [140.0, 160.0, 175.0, 400.0] {
            let mut wide = sizing("data/sizing.toml");
            wide.stage2.c2_ff = c2_ff;
            let (_, column) = build(&kit(), &wide, 8).unwrap_or_else(|e| panic!("C2 of {c2_ff} fF: {e}"));
            let (left, right) = hold_cell::lane_room(&kit(), &wide).unwrap();
            assert!(column.frame.width >= left + right, "{c2_ff} fF");
            assert_eq!(column.frame.signal_lane, column.frame.width - right);
        }

        // The master sits in the signal row, whose band does not narrow with n (review F8)
        let mut narrow = sizing("data/sizing.toml");
        narrow.bias.mirror_ratio = 1.5;
        narrow.bias.reference_scale = 4;
        narrow.follower.w = 2.0;
        narrow.load.w = 3.0;
        let (_, column) = build(&kit(), &narrow, 8).unwrap();
        let band = |row: &Row| {
            let (y0, y1) = row.footprint.oxide.unwrap();
            y1 - y0
        };
        assert!(
            band(&column.rows[0]) < band(&column.rows[1]),
            "the reference band is the narrower"
        );
    }

    #[test]
    fn channel_count_is_a_parameter() {
        assert!(build(&kit(), &sizing("data/sizing.toml"), 0)
            .unwrap_err()
            .contains("at least one channel"));
        for channels in [1, 16] {
            let (cells, column) = build(&kit(), &sizing("data/sizing.toml"), channels).unwrap();
            assert_eq!(cells.len(), 3 + channels + 2);
            assert_eq!(column.bus.len(), 2 * channels);
        }
    }
}
