//! Rectangles, cells and their GDS stream. Coordinates are integer nanometres.

pub mod array;
pub mod bias_tap;
pub mod blocks;
pub mod column;
pub mod hold_cell;
pub mod primitives;
pub mod sh_cell;
pub mod strap;

use gds21::{
    GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};

use crate::kit::{Kit, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// A square of side `side` centred on (x, y).
    pub fn square(x: i64, y: i64, side: i64) -> Rect {
        Rect::centred(x, y, side, side)
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        let x0 = x - width / 2;
        let y0 = y - height / 2;
        Rect::new(x0, y0, x0 + width, y0 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area_nm2(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: i64) -> Rect {
        self.grow_xy(by, by)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        if self.overlaps(other) {
            Some(Rect::new(
                self.x0.max(other.x0),
                self.y0.max(other.y0),
                self.x1.min(other.x1),
                self.y1.min(other.y1),
            ))
        } else {
            None
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A placed copy of another cell. A mirrored copy is turned over left to right, so that
/// its outline of width `width` still spans `x .. x + width`.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub x: i64,
    pub y: i64,
    pub width: i64,
    pub mirrored: bool,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub outline: Rect,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell {
            name: name.to_string(),
            outline: Rect::new(0, 0, 0, 0),
            shapes: Vec::new(),
            labels: Vec::new(),
            instances: Vec::new(),
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        assert!(rect.width() > 0 && rect.height() > 0, "empty {layer:?} shape {rect:?}");
        self.shapes.push((layer, rect));
    }

    pub fn label(&mut self, layer: Layer, text: &str, x: i64, y: i64) {
        assert!(layer.is_metal(), "port {text} must be labelled on metal");
        self.labels.push(Label {
            layer,
            text: text.to_string(),
            x,
            y,
        });
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> + '_ {
        self.shapes.iter().filter(move |(l, _)| *l == layer).map(|(_, r)| r)
    }

    /// Shapes with a corner off the kit's grid.
    pub fn off_grid(&self, grid: i64) -> Vec<(Layer, Rect)> {
        self.shapes
            .iter()
            .filter(|(_, r)| [r.x0, r.y0, r.x1, r.y1].iter().any(|v| v % grid != 0))
            .copied()
            .collect()
    }
}

fn boundary(kit: &Kit, layer: Layer, r: &Rect) -> GdsElement {
    let gds = kit.gds(layer);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: gds.layer,
        datatype: gds.datatype,
        xy: GdsPoint::vec(&[
            (r.x0 as i32, r.y0 as i32),
            (r.x1 as i32, r.y0 as i32),
            (r.x1 as i32, r.y1 as i32),
            (r.x0 as i32, r.y1 as i32),
            (r.x0 as i32, r.y0 as i32),
        ]),
        ..Default::default()
    })
}

/// The GDS library of `cells`, with fixed dates so that a rebuild is byte-equal.
pub fn to_gds(kit: &Kit, cells: &[&Cell]) -> GdsLibrary {
    let mut library = GdsLibrary::new("slate_sampler");
    library.units = GdsUnits::new(1e-3, 1e-9);
    for cell in cells {
        let mut structure = GdsStruct::new(cell.name.clone());
        structure.elems.push(boundary(kit, Layer::PrBoundary, &cell.outline));
        for (layer, rect) in &cell.shapes {
            structure.elems.push(boundary(kit, *layer, rect));
        }
        for instance in &cell.instances {
            // Reflection about the x-axis followed by a half turn mirrors left to right.
            let (x, strans) = if instance.mirrored {
                let strans = GdsStrans {
                    reflected: true,
                    angle: Some(180.0),
                    ..Default::default()
                };
                (instance.x + instance.width, Some(strans))
            } else {
                (instance.x, None)
            };
            structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.cell.clone(),
                xy: GdsPoint::new(x as i32, instance.y as i32),
                strans,
                ..Default::default()
            }));
        }
        for label in &cell.labels {
            let gds = kit.label(label.layer).expect("metal layers have label layers");
            structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: gds.layer,
                texttype: gds.datatype,
                xy: GdsPoint::new(label.x as i32, label.y as i32),
                ..Default::default()
            }));
        }
        library.structs.push(structure);
    }
    library.set_all_dates(GdsDateTime {
        year: 70,
        month: 1,
        day: 1,
        hour: 0,
        minute: 0,
        second: 0,
    });
    library
}

pub fn gds_bytes(library: &GdsLibrary) -> Result<Vec<u8>, String> {
    let mut bytes = Vec::new();
    library
        .write(&mut bytes)
        .map_err(|e| format!("cannot stream GDS: {e}"))?;
    Ok(bytes)
}
