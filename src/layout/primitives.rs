//! Thick-oxide transistors, ties, via stacks and the MIM capacitor, drawn to the kit's rules.

use super::{Cell, Rect};
use crate::kit::{Kit, Layer};
use crate::sizing::{MimSize, MosSize};

/// Extra distance added where a spacing is worked out from several rules at once.
pub const SLACK: i64 = 50;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

/// A drawn transistor and the Metal1 shapes that its terminals are reached by.
#[derive(Clone, Copy, Debug)]
pub struct Mos {
    pub activ: Rect,
    pub gate: Rect,
    pub poly: Rect,
    pub left: Rect,
    pub right: Rect,
    pub gate_pad: Rect,
    pub implant: Option<Rect>,
}

pub fn round_up(value: i64, step: i64) -> i64 {
    (value + step - 1).div_euclid(step) * step
}

pub fn round_down(value: i64, step: i64) -> i64 {
    value.div_euclid(step) * step
}

/// Bottom edges of the contacts that fit in a span, centred on the kit's grid.
pub fn contact_rows(kit: &Kit, y0: i64, y1: i64) -> Vec<i64> {
    let (size, space, margin) = (kit.nm("Cnt.a"), kit.nm("Cnt.b"), kit.nm("Cnt.c"));
    let room = y1 - y0 - 2 * margin;
    assert!(room >= size, "a span of {} nm takes no contact", y1 - y0);
    let count = (room + space) / (size + space);
    let used = count * size + (count - 1) * space;
    let start = y0 + margin + round_down((room - used) / 2, kit.grid_nm());
    (0..count).map(|i| start + i * (size + space)).collect()
}

/// A column of contacts over `x0 .. x0 + Cnt.a` and the Metal1 that covers it.
fn contact_column(cell: &mut Cell, kit: &Kit, x0: i64, y0: i64, y1: i64) -> Rect {
    let size = kit.nm("Cnt.a");
    let rows = contact_rows(kit, y0, y1);
    for &y in &rows {
        cell.add(Layer::Cont, Rect::new(x0, y, x0 + size, y + size));
    }
    let end = kit.nm("M1.c1");
    let metal = Rect::new(
        x0 - end,
        rows[0] - end,
        x0 + size + end,
        rows[rows.len() - 1] + size + end,
    );
    cell.add(Layer::Metal1, metal);
    metal
}

/// Side of the Metal1 pad over a single contact, large enough for rule M1.d.
pub fn contact_pad(kit: &Kit) -> i64 {
    let side = kit.nm("Cnt.a") + 2 * kit.nm("M1.c1");
    round_up(side.max(side_for_area(kit.um("M1.d"))), 2 * kit.grid_nm())
}

fn side_for_area(um2: f64) -> i64 {
    (um2.sqrt() * 1000.0).ceil() as i64
}

/// Gap from the top of a device's Activ to the bottom of its poly contact.
pub fn poly_contact_gap(kit: &Kit) -> i64 {
    let pad_overhang = (contact_pad(kit) - kit.nm("Cnt.a")) / 2;
    let strip_overhang = kit.nm("M1.c1") - kit.nm("Cnt.c");
    let for_metal = kit.nm("M1.b") + pad_overhang + strip_overhang;
    round_up(kit.nm("Cnt.e").max(for_metal) + SLACK, kit.grid_nm())
}

/// A one-finger thick-oxide transistor with the lower left corner of its Activ at
/// (x, y). The gate is upright with a source or drain on either side, and the poly
/// contact is above the Activ. Wells and the ThickGateOx layer are left to the cell.
pub fn mos(cell: &mut Cell, kit: &Kit, polarity: Polarity, size: MosSize, x: i64, y: i64) -> Mos {
    let grid = kit.grid_nm();
    let (cont, margin, to_gate) = (kit.nm("Cnt.a"), kit.nm("Cnt.c"), kit.nm("Cnt.f"));
    let extension = margin + cont + to_gate;
    assert!(extension >= kit.nm("Act.c"));

    // activ and gate
    let activ = Rect::new(x, y, x + 2 * extension + size.l, y + size.w);
    cell.add(Layer::Activ, activ);
    let gate = Rect::new(x + extension, y, x + extension + size.l, y + size.w);

    // source and drain contacts
    let left = contact_column(cell, kit, x + margin, y, y + size.w);
    let right = contact_column(cell, kit, gate.x1 + to_gate, y, y + size.w);

    // poly with its contact head
    let centre = gate.x0 + round_down(size.l / 2, grid);
    let contact_y = y + size.w + poly_contact_gap(kit);
    let contact = Rect::new(centre - cont / 2, contact_y, centre - cont / 2 + cont, contact_y + cont);
    let head = contact.grow(kit.nm("Cnt.d"));
    let head = Rect::new(head.x0.min(gate.x0), head.y0, head.x1.max(gate.x1), head.y1);
    let poly = Rect::new(gate.x0, y - kit.nm("Gat.c"), gate.x1, head.y1);
    cell.add(Layer::GatPoly, poly);
    cell.add(Layer::GatPoly, head);
    cell.add(Layer::Cont, contact);
    let gate_pad = Rect::square(contact.centre().0, contact.centre().1, contact_pad(kit));
    cell.add(Layer::Metal1, gate_pad);

    // p+ implant over the whole device, poly head included
    let implant = match polarity {
        Polarity::N => None,
        Polarity::P => {
            let psd = Rect::new(
                (activ.x0 - kit.nm("pSD.c")).min(gate.x0 - kit.nm("pSD.i1")),
                activ.y0 - kit.nm("pSD.i1"),
                (activ.x1 + kit.nm("pSD.c")).max(gate.x1 + kit.nm("pSD.i1")),
                (activ.y1 + kit.nm("pSD.i1")).max(head.y1 + kit.nm("pSD.c")),
            );
            cell.add(Layer::PSd, psd);
            Some(psd)
        }
    };

    Mos {
        activ,
        gate,
        poly: poly.union(&head),
        left,
        right,
        gate_pad,
        implant,
    }
}

/// A substrate tie (p+ in the substrate) or a well tie (n+ in an n-well) over `activ`,
/// which must be one contact wide. Returns the Metal1 over its contacts.
pub fn tie(cell: &mut Cell, kit: &Kit, substrate: bool, activ: Rect) -> Rect {
    assert_eq!(activ.width(), kit.min_width_nm(), "a tie is one contact wide");
    cell.add(Layer::Activ, activ);
    let metal = contact_column(cell, kit, activ.x0 + kit.nm("Cnt.c"), activ.y0, activ.y1);
    if substrate {
        let grow = kit
            .nm("pSD.c1")
            .max(round_up((kit.nm("pSD.a") - activ.width() + 1) / 2, kit.grid_nm()));
        cell.add(Layer::PSd, activ.grow(grow));
    }
    metal
}

/// Cut size and the enclosures by the metal below and above, for the cut above `metal`.
fn cut_rules(kit: &Kit, metal: Layer) -> (i64, i64, i64) {
    match metal {
        Layer::Metal1 => (kit.nm("V1.a"), kit.nm("V1.c1"), kit.nm("Vn.c1")),
        Layer::Metal2 | Layer::Metal3 | Layer::Metal4 => (kit.nm("Vn.a"), kit.nm("Vn.c1"), kit.nm("Vn.c1")),
        Layer::Metal5 => (kit.nm("TV1.a"), kit.nm("TV1.c"), kit.nm("TV1.d")),
        other => panic!("no cut above {other:?}"),
    }
}

/// Least width and least pad side of a metal on its own.
fn metal_minimum(kit: &Kit, metal: Layer) -> i64 {
    match metal {
        Layer::Metal1 => kit.nm("M1.a").max(side_for_area(kit.um("M1.d"))),
        Layer::TopMetal1 => kit.nm("TM1.a"),
        _ => kit.nm("Mn.a").max(side_for_area(kit.um("Mn.d"))),
    }
}

/// Side of the square pad that a via stack puts on `metal`, between `from` and `to`.
pub fn stack_pad(kit: &Kit, metal: Layer, from: Layer, to: Layer) -> i64 {
    let index = metal.metal_index().expect("a metal");
    let mut side = metal_minimum(kit, metal);
    if metal != from {
        let below = Layer::METALS[index - 1];
        let (cut, _, upper) = cut_rules(kit, below);
        side = side.max(cut + 2 * upper);
    }
    if metal != to {
        let (cut, lower, _) = cut_rules(kit, metal);
        side = side.max(cut + 2 * lower);
    }
    round_up(side, 2 * kit.grid_nm())
}

/// A stack of single cuts centred on (x, y) from metal `from` up to metal `to`,
/// with a pad on every metal between. Returns the pads from the bottom up.
pub fn via_stack(cell: &mut Cell, kit: &Kit, x: i64, y: i64, from: Layer, to: Layer) -> Vec<(Layer, Rect)> {
    let (first, last) = (
        from.metal_index().expect("stack starts on a metal"),
        to.metal_index().expect("stack ends on a metal"),
    );
    assert!(first < last, "a stack runs upwards");
    let mut pads = Vec::new();
    for metal in &Layer::METALS[first..=last] {
        let pad = Rect::square(x, y, stack_pad(kit, *metal, from, to));
        cell.add(*metal, pad);
        pads.push((*metal, pad));
        if *metal != to {
            let (cut, _, _) = cut_rules(kit, *metal);
            cell.add(metal.cut_above().expect("a cut above"), Rect::square(x, y, cut));
        }
    }
    pads
}

/// A drawn MIM capacitor: the MIM layer, its Metal5 bottom plate and the TopMetal1
/// over the cuts of its top plate.
#[derive(Clone, Copy, Debug)]
pub struct Mim {
    pub mim: Rect,
    pub bottom: Rect,
    pub top: Rect,
}

/// A MIM capacitor with the lower left corner of its MIM layer at (x, y).
pub fn mim(cell: &mut Cell, kit: &Kit, size: MimSize, x: i64, y: i64) -> Mim {
    let grid = kit.grid_nm();
    let mim = Rect::new(x, y, x + size.w, y + size.l);
    cell.add(Layer::Mim, mim);
    let bottom = mim.grow(kit.nm("MIM.c"));
    cell.add(Layer::Metal5, bottom);

    // Space the top-plate cuts at twice TV1.b, as the kit's own capacitors are drawn,
    // and keep the TopMetal1 over them inside the MIM.
    let cut = kit.nm("TV1.a");
    let pitch = cut + 2 * kit.nm("TV1.b");
    let margin = kit.nm("MIM.d").max(kit.nm("TV1.d") + SLACK);
    let positions = |start: i64, span: i64| -> Vec<i64> {
        let room = span - 2 * margin;
        assert!(room >= cut, "a MIM of {span} nm takes no cut");
        let count = (room - cut) / pitch + 1;
        let used = (count - 1) * pitch + cut;
        let first = start + margin + round_down((room - used) / 2, grid);
        (0..count).map(|i| first + i * pitch).collect()
    };
    let xs = positions(mim.x0, mim.width());
    let ys = positions(mim.y0, mim.height());
    for &cy in &ys {
        for &cx in &xs {
            cell.add(Layer::Vmim, Rect::new(cx, cy, cx + cut, cy + cut));
        }
    }
    let top = Rect::new(xs[0], ys[0], xs[xs.len() - 1] + cut, ys[ys.len() - 1] + cut).grow(kit.nm("TV1.d"));
    cell.add(Layer::TopMetal1, top);
    Mim { mim, bottom, top }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::KIT_NAME;

    fn kit() -> Kit {
        Kit::from_env(KIT_NAME).expect("the kit under PDK_ROOT")
    }

    fn area_on(cell: &Cell, a: Layer, b: Layer) -> i128 {
        let mut area = 0;
        for first in cell.on(a) {
            for second in cell.on(b) {
                if let Some(overlap) = first.intersection(second) {
                    area += overlap.area_nm2();
                }
            }
        }
        area
    }

    #[test]
    fn gate_area_is_w_times_l() {
        let kit = kit();
        for (polarity, w, l) in [
            (Polarity::N, 300, 450),
            (Polarity::P, 3000, 4000),
            (Polarity::P, 4000, 1000),
        ] {
            let mut cell = Cell::new("device");
            let device = mos(&mut cell, &kit, polarity, MosSize { w, l }, 0, 0);
            assert_eq!(area_on(&cell, Layer::GatPoly, Layer::Activ), w as i128 * l as i128);
            assert_eq!((device.gate.width(), device.gate.height()), (l, w));
            assert_eq!(device.implant.is_some(), polarity == Polarity::P);
        }
    }

    #[test]
    fn contacts_fill_the_width() {
        let kit = kit();
        assert_eq!(contact_rows(&kit, 0, 300).len(), 1);
        assert_eq!(contact_rows(&kit, 0, 3000).len(), 8);
        assert_eq!(contact_rows(&kit, 0, 4000).len(), 11);
    }

    #[test]
    fn via_stack_reaches_every_metal_it_claims() {
        let kit = kit();
        let mut cell = Cell::new("stack");
        let pads = via_stack(&mut cell, &kit, 5000, 5000, Layer::Metal1, Layer::TopMetal1);
        let metals: Vec<Layer> = pads.iter().map(|(layer, _)| *layer).collect();
        assert_eq!(metals, Layer::METALS.to_vec());

        // each cut sits inside the pads of the metals on both its sides
        for pair in pads.windows(2) {
            let ((below, low), (_, high)) = (pair[0], pair[1]);
            let cut_layer = below.cut_above().unwrap();
            let cuts: Vec<&Rect> = cell.on(cut_layer).collect();
            assert_eq!(cuts.len(), 1, "one {cut_layer:?}");
            assert!(
                low.contains(cuts[0]) && high.contains(cuts[0]),
                "{cut_layer:?} is landed"
            );
        }
        assert_eq!(pads.last().unwrap().1.width(), kit.nm("TM1.a"));
    }

    #[test]
    fn short_stack_draws_only_its_own_metals() {
        let kit = kit();
        let mut cell = Cell::new("stack");
        via_stack(&mut cell, &kit, 0, 0, Layer::Metal2, Layer::Metal3);
        assert_eq!(cell.on(Layer::Metal1).count(), 0);
        assert_eq!(cell.on(Layer::Via1).count(), 0);
        assert_eq!(cell.on(Layer::Via2).count(), 1);
        assert_eq!(cell.on(Layer::Metal4).count(), 0);
    }

    #[test]
    fn mim_keeps_its_top_plate_inside() {
        let kit = kit();
        let mut cell = Cell::new("capacitor");
        let drawn = mim(&mut cell, &kit, MimSize { w: 14140, l: 9430 }, 0, 0);
        assert!(drawn.mim.contains(&drawn.top));
        assert!(drawn.bottom.contains(&drawn.mim.grow(kit.nm("MIM.c"))));
        for cut in cell.on(Layer::Vmim) {
            assert!(drawn.mim.grow(-kit.nm("MIM.d")).contains(cut));
        }
    }
}
