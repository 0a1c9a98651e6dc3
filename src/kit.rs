//! The SG13G2 layers and the ordinary design rules that the drawer uses.
//!
//! Layer numbers come from the layer definitions of the kit's KLayout DRC deck and are
//! held against the kit's GDS layer map. Rule values come from the deck's rule table and
//! are looked up by the rule's name in the deck, so that `nm("Cnt.a")` is rule Cnt.a.

use std::collections::{BTreeMap, HashMap};
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

pub const KIT_NAME: &str = "ihp-sg13g2";

const LAYERS_FILE: &str = "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc";
const RULES_FILE: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
const MAP_FILE: &str = "libs.tech/klayout/tech/sg13g2.map";
const CAP_CORNERS_FILE: &str = "libs.tech/ngspice/models/cornerCAP.lib";

/// Every rule the drawer reads. The kit is refused if one of them is missing.
pub const RULES: &[&str] = &[
    "grid", "Act.a", "Act.b", "Act.c", "Act.d", "Gat.a3", "Gat.a4", "Gat.b1", "Gat.c", "Gat.d", "Cnt.a", "Cnt.b",
    "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "pSD.a", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i1", "pSD.j1", "NW.a",
    "NW.b1", "NW.c1", "NW.d1", "NW.e1", "NW.f1", "TGO.a", "TGO.c", "TGO.e", "M1.a", "M1.b", "M1.c1", "M1.d", "V1.a",
    "V1.b", "V1.c1", "Mn.a", "Mn.b", "Mn.d", "Mn.f", "Vn.a", "Vn.b", "Vn.c1", "TV1.a", "TV1.b", "TV1.c", "TV1.d",
    "TM1.a", "TM1.b", "MIM.a", "MIM.b", "MIM.c", "MIM.d", "MIM.e", "MIM.f", "MIM.g",
];

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    PSd,
    NWell,
    ThickGateOx,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    TopVia1,
    TopMetal1,
    Mim,
    Vmim,
    PrBoundary,
}

impl Layer {
    pub const ALL: [Layer; 20] = [
        Layer::Activ,
        Layer::GatPoly,
        Layer::Cont,
        Layer::PSd,
        Layer::NWell,
        Layer::ThickGateOx,
        Layer::Metal1,
        Layer::Via1,
        Layer::Metal2,
        Layer::Via2,
        Layer::Metal3,
        Layer::Via3,
        Layer::Metal4,
        Layer::Via4,
        Layer::Metal5,
        Layer::TopVia1,
        Layer::TopMetal1,
        Layer::Mim,
        Layer::Vmim,
        Layer::PrBoundary,
    ];

    /// The metals in stack order, with the cut that leads up from each.
    pub const METALS: [Layer; 6] = [
        Layer::Metal1,
        Layer::Metal2,
        Layer::Metal3,
        Layer::Metal4,
        Layer::Metal5,
        Layer::TopMetal1,
    ];

    /// The deck's prefix for this layer, as in `metal1_drw` and `metal1_text`.
    fn deck_prefix(self) -> &'static str {
        match self {
            Layer::Activ => "activ",
            Layer::GatPoly => "gatpoly",
            Layer::Cont => "cont",
            Layer::PSd => "psd",
            Layer::NWell => "nwell",
            Layer::ThickGateOx => "thickgateox",
            Layer::Metal1 => "metal1",
            Layer::Via1 => "via1",
            Layer::Metal2 => "metal2",
            Layer::Via2 => "via2",
            Layer::Metal3 => "metal3",
            Layer::Via3 => "via3",
            Layer::Metal4 => "metal4",
            Layer::Via4 => "via4",
            Layer::Metal5 => "metal5",
            Layer::TopVia1 => "topvia1",
            Layer::TopMetal1 => "topmetal1",
            Layer::Mim => "mim",
            Layer::Vmim => "vmim",
            Layer::PrBoundary => "prboundary",
        }
    }

    /// The name of the layer in the kit's GDS layer map, for the metals it lists.
    fn map_name(self) -> Option<&'static str> {
        match self {
            Layer::Metal1 => Some("Metal1"),
            Layer::Metal2 => Some("Metal2"),
            Layer::Metal3 => Some("Metal3"),
            Layer::Metal4 => Some("Metal4"),
            Layer::Metal5 => Some("Metal5"),
            Layer::TopMetal1 => Some("TopMetal1"),
            Layer::Via1 => Some("Via1"),
            Layer::Via2 => Some("Via2"),
            Layer::Via3 => Some("Via3"),
            Layer::Via4 => Some("Via4"),
            Layer::TopVia1 => Some("TopVia1"),
            _ => None,
        }
    }

    pub fn is_metal(self) -> bool {
        Layer::METALS.contains(&self)
    }

    /// The cut between this metal and the next one up.
    pub fn cut_above(self) -> Option<Layer> {
        match self {
            Layer::Metal1 => Some(Layer::Via1),
            Layer::Metal2 => Some(Layer::Via2),
            Layer::Metal3 => Some(Layer::Via3),
            Layer::Metal4 => Some(Layer::Via4),
            Layer::Metal5 => Some(Layer::TopVia1),
            _ => None,
        }
    }

    pub fn metal_index(self) -> Option<usize> {
        Layer::METALS.iter().position(|&m| m == self)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct GdsLayer {
    pub layer: i16,
    pub datatype: i16,
}

#[derive(Debug)]
pub enum KitError {
    UnknownKit(String),
    NoRoot,
    Read(PathBuf, String),
    Parse(PathBuf, String),
    Missing(PathBuf, String),
    Disagree(String),
}

impl fmt::Display for KitError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            KitError::UnknownKit(name) => write!(f, "unknown kit '{name}': slate draws for {KIT_NAME} only"),
            KitError::NoRoot => write!(f, "PDK_ROOT is not set; it must name the folder that holds {KIT_NAME}"),
            KitError::Read(path, why) => write!(f, "cannot read {}: {why}", path.display()),
            KitError::Parse(path, why) => write!(f, "cannot parse {}: {why}", path.display()),
            KitError::Missing(path, what) => write!(f, "{} has no {what}", path.display()),
            KitError::Disagree(why) => write!(f, "the kit's layer map and DRC deck disagree: {why}"),
        }
    }
}

impl std::error::Error for KitError {}

#[derive(Clone, Debug)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
    layers: HashMap<Layer, GdsLayer>,
    labels: HashMap<Layer, GdsLayer>,
    rules: BTreeMap<String, f64>,
    /// MIM capacitance per area at the typical corner, in fF/um2.
    pub mim_ff_per_um2: f64,
}

impl Kit {
    /// The kit named by `name` under `pdk_root`.
    pub fn open(pdk_root: &Path, name: &str) -> Result<Kit, KitError> {
        if name != KIT_NAME {
            return Err(KitError::UnknownKit(name.to_string()));
        }
        let root = pdk_root.join(name);

        let layers_path = root.join(LAYERS_FILE);
        let (layers, labels) = parse_layers(&layers_path, &read(&layers_path)?)?;

        let map_path = root.join(MAP_FILE);
        check_map(&map_path, &read(&map_path)?, &layers, &labels)?;

        let rules_path = root.join(RULES_FILE);
        let rules = parse_rules(&rules_path, &read(&rules_path)?)?;

        let cap_path = root.join(CAP_CORNERS_FILE);
        let mim_ff_per_um2 = parse_cap_density(&cap_path, &read(&cap_path)?)?;

        Ok(Kit {
            name: name.to_string(),
            root,
            layers,
            labels,
            rules,
            mim_ff_per_um2,
        })
    }

    /// The kit named `name` under the PDK_ROOT of the environment.
    pub fn from_env(name: &str) -> Result<Kit, KitError> {
        let root = std::env::var_os("PDK_ROOT").ok_or(KitError::NoRoot)?;
        Kit::open(Path::new(&root), name)
    }

    pub fn gds(&self, layer: Layer) -> GdsLayer {
        self.layers[&layer]
    }

    /// The text layer on which a port label of this metal is read.
    pub fn label(&self, layer: Layer) -> Option<GdsLayer> {
        self.labels.get(&layer).copied()
    }

    /// Rule value in um, by its name in the kit's DRC deck.
    pub fn um(&self, rule: &str) -> f64 {
        match self.rules.get(rule) {
            Some(v) => *v,
            None => panic!("rule {rule} is not in kit::RULES"),
        }
    }

    /// Rule value in nm, the drawing unit.
    pub fn nm(&self, rule: &str) -> i64 {
        (self.um(rule) * 1000.0).round() as i64
    }

    pub fn grid_nm(&self) -> i64 {
        self.nm("grid")
    }

    /// Least channel length of a thick-oxide device, rules Gat.a3 and Gat.a4.
    pub fn min_length_nm(&self, p_type: bool) -> i64 {
        if p_type {
            self.nm("Gat.a4")
        } else {
            self.nm("Gat.a3")
        }
    }

    /// Least channel width that still takes a source or drain contact.
    pub fn min_width_nm(&self) -> i64 {
        self.nm("Cnt.a") + 2 * self.nm("Cnt.c")
    }
}

fn read(path: &Path) -> Result<String, KitError> {
    fs::read_to_string(path).map_err(|e| KitError::Read(path.to_path_buf(), e.to_string()))
}

/// Reads lines such as `metal1_drw = get_polygons(8, 0)` and `metal1_text = labels(8, 25)`.
fn parse_layers(path: &Path, text: &str) -> Result<(HashMap<Layer, GdsLayer>, HashMap<Layer, GdsLayer>), KitError> {
    let mut found: HashMap<String, GdsLayer> = HashMap::new();
    for line in text.lines() {
        let line = line.trim();
        let Some((name, call)) = line.split_once('=') else {
            continue;
        };
        let call = call.trim();
        let args = if let Some(rest) = call.strip_prefix("get_polygons(") {
            rest
        } else if let Some(rest) = call.strip_prefix("labels(") {
            rest
        } else {
            continue;
        };
        let Some(args) = args.strip_suffix(')') else {
            return Err(KitError::Parse(
                path.to_path_buf(),
                format!("unclosed call in '{line}'"),
            ));
        };
        let numbers: Vec<&str> = args.split(',').map(str::trim).collect();
        let parsed = match numbers.as_slice() {
            [layer, datatype] => layer.parse::<i16>().ok().zip(datatype.parse::<i16>().ok()),
            _ => None,
        };
        let Some((layer, datatype)) = parsed else {
            return Err(KitError::Parse(
                path.to_path_buf(),
                format!("bad layer numbers in '{line}'"),
            ));
        };
        found.insert(name.trim().to_string(), GdsLayer { layer, datatype });
    }

    let mut layers = HashMap::new();
    let mut labels = HashMap::new();
    for layer in Layer::ALL {
        let drawing = format!("{}_drw", layer.deck_prefix());
        match found.get(&drawing) {
            Some(gds) => {
                layers.insert(layer, *gds);
            }
            None => return Err(KitError::Missing(path.to_path_buf(), format!("layer {drawing}"))),
        }
        if layer.is_metal() {
            let text = format!("{}_text", layer.deck_prefix());
            match found.get(&text) {
                Some(gds) => {
                    labels.insert(layer, *gds);
                }
                None => return Err(KitError::Missing(path.to_path_buf(), format!("label layer {text}"))),
            }
        }
    }
    Ok((layers, labels))
}

/// Holds the metals and cuts of the deck against the GDS layer map.
fn check_map(
    path: &Path,
    text: &str,
    layers: &HashMap<Layer, GdsLayer>,
    labels: &HashMap<Layer, GdsLayer>,
) -> Result<(), KitError> {
    let mut drawing: HashMap<String, GdsLayer> = HashMap::new();
    let mut names: HashMap<String, GdsLayer> = HashMap::new();
    for line in text.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != 4 || fields[0].starts_with('#') {
            continue;
        }
        let (Ok(layer), Ok(datatype)) = (fields[2].parse::<i16>(), fields[3].parse::<i16>()) else {
            continue;
        };
        let gds = GdsLayer { layer, datatype };
        if fields[0] == "NAME" {
            if let Some(metal) = fields[1].strip_suffix("/PIN") {
                names.insert(metal.to_string(), gds);
            }
        } else if fields[1].split(',').any(|purpose| purpose == "NET" || purpose == "VIA") {
            drawing.entry(fields[0].to_string()).or_insert(gds);
        }
    }

    for layer in Layer::ALL {
        let Some(name) = layer.map_name() else { continue };
        let Some(mapped) = drawing.get(name) else {
            return Err(KitError::Missing(path.to_path_buf(), format!("layer {name}")));
        };
        if *mapped != layers[&layer] {
            return Err(KitError::Disagree(format!(
                "{name} is {}/{} in the map and {}/{} in the deck",
                mapped.layer, mapped.datatype, layers[&layer].layer, layers[&layer].datatype
            )));
        }
        if let Some(label) = labels.get(&layer) {
            match names.get(name) {
                Some(mapped) if mapped == label => {}
                Some(mapped) => {
                    return Err(KitError::Disagree(format!(
                        "{name} labels are {}/{} in the map and {}/{} in the deck",
                        mapped.layer, mapped.datatype, label.layer, label.datatype
                    )))
                }
                None => return Err(KitError::Missing(path.to_path_buf(), format!("label layer of {name}"))),
            }
        }
    }
    Ok(())
}

/// Reads the deck's rule table. The table keys a rule X.y as X_y, with the
/// generic metal and via rules as Mn_y and Vn_y and some names in other case.
fn parse_rules(path: &Path, text: &str) -> Result<BTreeMap<String, f64>, KitError> {
    let json: serde_json::Value =
        serde_json::from_str(text).map_err(|e| KitError::Parse(path.to_path_buf(), e.to_string()))?;
    let Some(table) = json.get("drc_rules").and_then(|t| t.as_object()) else {
        return Err(KitError::Missing(path.to_path_buf(), "drc_rules table".to_string()));
    };

    let mut rules = BTreeMap::new();
    for &rule in RULES {
        let key = rule.replace('.', "_");
        let value = table
            .get(&key)
            .or_else(|| table.iter().find(|(k, _)| k.eq_ignore_ascii_case(&key)).map(|(_, v)| v))
            .and_then(|v| v.as_f64());
        match value {
            Some(v) if v.is_finite() && v >= 0.0 => {
                rules.insert(rule.to_string(), v);
            }
            Some(_) | None => {
                return Err(KitError::Missing(
                    path.to_path_buf(),
                    format!("usable value for rule {rule}"),
                ))
            }
        }
    }
    Ok(rules)
}

/// MIM capacitance per area of the typical corner, from `.param cap_carea` in section cap_typ.
fn parse_cap_density(path: &Path, text: &str) -> Result<f64, KitError> {
    let mut in_typical = false;
    for line in text.lines() {
        let lower = line.trim().to_ascii_lowercase();
        if lower.starts_with(".lib") {
            in_typical = lower.split_whitespace().nth(1) == Some("cap_typ");
        } else if lower.starts_with(".endl") {
            in_typical = false;
        } else if in_typical {
            if let Some(value) = lower.strip_prefix(".param cap_carea") {
                let value = value.trim_start().trim_start_matches('=').trim();
                let farads: f64 = value
                    .parse()
                    .map_err(|_| KitError::Parse(path.to_path_buf(), format!("cap_carea '{value}'")))?;
                // The model's area unit is the square micrometre.
                return Ok(farads * 1e15);
            }
        }
    }
    Err(KitError::Missing(
        path.to_path_buf(),
        "cap_carea in section cap_typ".to_string(),
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn deck_without_a_layer_is_refused() {
        let deck = "activ_drw = get_polygons(1, 0)\nmetal1_text = labels(8, 25)\nfoo = bar(1)\n";
        let path = Path::new("deck");
        let err = parse_layers(path, deck).unwrap_err();
        assert!(matches!(err, KitError::Missing(_, ref what) if what.contains("gatpoly_drw")));
    }

    #[test]
    fn garbled_layer_line_is_refused() {
        let err = parse_layers(Path::new("deck"), "activ_drw = get_polygons(1, x)\n").unwrap_err();
        assert!(matches!(err, KitError::Parse(..)));
    }

    #[test]
    fn rule_table_needs_every_rule() {
        let err = parse_rules(Path::new("rules.json"), r#"{"drc_rules": {"grid": 0.005}}"#).unwrap_err();
        assert!(matches!(err, KitError::Missing(..)));
        let err = parse_rules(Path::new("rules.json"), "not json").unwrap_err();
        assert!(matches!(err, KitError::Parse(..)));
    }

    #[test]
    fn cap_density_is_read_from_the_typical_section() {
        let lib = ".LIB cap_bcs\n.param cap_carea = 0.9E-15\n.ENDL cap_bcs\n.LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n";
        let density = parse_cap_density(Path::new("cornerCAP.lib"), lib).unwrap();
        assert!((density - 1.5).abs() < 1e-12);
        assert!(parse_cap_density(Path::new("cornerCAP.lib"), ".LIB cap_typ\n.ENDL\n").is_err());
        assert!(parse_cap_density(Path::new("cornerCAP.lib"), ".LIB cap_typ\n.param cap_carea = lots\n").is_err());
    }
}

#[cfg(test)]
mod kit_tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT names the kit's folder"))
    }

    #[test]
    fn kit_reads_its_layers_and_rules() {
        let kit = Kit::open(&root(), KIT_NAME).unwrap();
        assert_eq!(kit.gds(Layer::Metal1), GdsLayer { layer: 8, datatype: 0 });
        assert_eq!(
            kit.label(Layer::TopMetal1),
            Some(GdsLayer {
                layer: 126,
                datatype: 25
            })
        );
        assert_eq!(kit.nm("Cnt.a"), 160);
        assert_eq!(kit.nm("MIM.c"), 600);
        assert_eq!(kit.min_length_nm(false), 450);
        assert_eq!(kit.min_length_nm(true), 400);
        assert_eq!(kit.min_width_nm(), 300);
        assert!((kit.mim_ff_per_um2 - 1.5).abs() < 1e-9);
        for rule in RULES {
            assert!(kit.um(rule) >= 0.0);
        }
    }

    #[test]
    fn wrong_kit_name_is_refused() {
        let error = Kit::open(&root(), "nokit").unwrap_err();
        assert!(matches!(error, KitError::UnknownKit(_)));
        assert!(error.to_string().contains("nokit"));
    }

    #[test]
    fn missing_kit_folder_is_refused() {
        let error = Kit::open(Path::new("/nonexistent"), KIT_NAME).unwrap_err();
        assert!(matches!(error, KitError::Read(..)));
    }
}
