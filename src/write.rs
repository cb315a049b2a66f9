use std::io::Write;
use std::path::Path;

use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefCoreClassType, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLayerSpacing, LefLibrary, LefMacro,
    LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSite,
    LefSiteClass, LefSymmetry,
};

use crate::geom::{Cell, CellClass, Direction, Layer, PinUse, Rect};
use crate::rules::{Nm, Rules};

/// Writes through a temporary file in the same folder, so a failed run leaves no half-written file.
pub fn write_atomic(path: &Path, bytes: &[u8]) -> Result<(), String> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    }
    let name = path
        .file_name()
        .ok_or_else(|| format!("{}: not a file name", path.display()))?
        .to_string_lossy()
        .to_string();
    let tmp = path.with_file_name(format!(".{name}.tmp"));
    let result = (|| {
        let mut f = std::fs::File::create(&tmp)?;
        f.write_all(bytes)?;
        f.sync_all()?;
        std::fs::rename(&tmp, path)
    })();
    if let Err(e) = result {
        let _ = std::fs::remove_file(&tmp);
        return Err(format!("{}: {e}", path.display()));
    }
    Ok(())
}

fn layer_spec(rules: &Rules, key: &str) -> (i16, i16) {
    match rules.layers.get(key) {
        Some(spec) => *spec,
        None => panic!("layer {key} missing from the rules, which load() requires"),
    }
}

fn boundary(spec: (i16, i16), r: &Rect) -> GdsElement {
    let pts = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: spec.0,
        datatype: spec.1,
        xy: pts.iter().map(|(x, y)| GdsPoint::new(*x as i32, *y as i32)).collect(),
        ..Default::default()
    })
}

/// Fixed dates keep the GDS the same from run to run.
fn fixed_dates() -> GdsDateTimes {
    let stamp = NaiveDate::from_ymd_opt(1970, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .expect("a valid fixed date");
    GdsDateTimes {
        modified: stamp,
        accessed: stamp,
    }
}

pub fn gds_library(rules: &Rules, cell: &Cell) -> GdsLibrary {
    let mut elems = Vec::new();
    for (layer, rect) in &cell.shapes {
        elems.push(boundary(layer_spec(rules, layer.key()), rect));
    }
    for pin in &cell.pins {
        for (layer, rect) in &pin.shapes {
            let key = format!("{}.pin", layer.key());
            elems.push(boundary(layer_spec(rules, &key), rect));
        }
    }
    for label in &cell.labels {
        let key = if label.layer.is_metal() {
            format!("{}.label", label.layer.key())
        } else {
            label.layer.key().to_string()
        };
        let spec = layer_spec(rules, &key);
        elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: spec.0,
            texttype: spec.1,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            ..Default::default()
        }));
    }
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = fixed_dates();
    structure.elems = elems;
    let mut lib = GdsLibrary::new(cell.name.clone());
    lib.dates = fixed_dates();
    // One database unit is a nanometre.
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(structure);
    lib
}

pub fn write_gds(rules: &Rules, cell: &Cell, path: &Path) -> Result<(), String> {
    cell.check_grid(rules.grid())?;
    let mut bytes = Vec::new();
    gds_library(rules, cell)
        .write(&mut bytes)
        .map_err(|e| format!("{}: {e:?}", path.display()))?;
    write_atomic(path, &bytes)
}

pub fn dec(nm: Nm) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn lef_rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(dec(r.x0), dec(r.y0)), LefPoint::new(dec(r.x1), dec(r.y1))))
}

fn layer_geometries(shapes: &[(Layer, Rect)]) -> Vec<LefLayerGeometries> {
    let mut out: Vec<LefLayerGeometries> = Vec::new();
    for (layer, rect) in shapes {
        let Some(name) = layer.lef_name() else { continue };
        match out.iter_mut().find(|g| g.layer_name == name) {
            Some(g) => g.geometries.push(lef_rect(rect)),
            None => out.push(LefLayerGeometries {
                layer_name: name.to_string(),
                geometries: vec![lef_rect(rect)],
                ..Default::default()
            }),
        }
    }
    out
}

/// The width that the router may take for a layer's obstructions: the narrower side of the bounding
/// box of the widest group of touching shapes, which is never narrower than the metal itself.
pub fn obstruction_width(rects: &[Rect]) -> Nm {
    let touches = |a: &Rect, b: &Rect| a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
    let mut group: Vec<usize> = (0..rects.len()).collect();
    fn root(group: &mut [usize], mut i: usize) -> usize {
        while group[i] != i {
            group[i] = group[group[i]];
            i = group[i];
        }
        i
    }
    for i in 0..rects.len() {
        for j in i + 1..rects.len() {
            if touches(&rects[i], &rects[j]) {
                let (a, b) = (root(&mut group, i), root(&mut group, j));
                group[a] = b;
            }
        }
    }
    let mut boxes: Vec<Option<Rect>> = vec![None; rects.len()];
    for (i, rect) in rects.iter().enumerate() {
        let r = root(&mut group, i);
        boxes[r] = Some(boxes[r].map_or(*rect, |b| b.union(rect)));
    }
    boxes.iter().flatten().map(|b| b.width().min(b.height())).max().unwrap_or(0)
}

/// A macro with its pins in `ports` order, which is the schematic's .subckt order.
pub fn lef_macro(rules: &Rules, cell: &Cell, ports: &[&str]) -> Result<LefMacro, String> {
    let mut mac = LefMacro::new(cell.name.clone());
    mac.class = Some(LefMacroClass::Core {
        tp: match cell.class {
            CellClass::Core => None,
            CellClass::WellTap => Some(LefCoreClassType::WellTap),
            CellClass::Spacer => Some(LefCoreClassType::Spacer),
        },
    });
    mac.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(dec(0), dec(0))),
        orient: Default::default(),
    });
    mac.origin = Some(LefPoint::new(dec(0), dec(0)));
    mac.size = Some((dec(cell.width), dec(cell.height)));
    mac.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    mac.site = Some(rules.template.site_name.clone());
    if ports.len() != cell.pins.len() {
        return Err(format!(
            "{}: the port list has {} ports and the layout {} pins",
            cell.name,
            ports.len(),
            cell.pins.len()
        ));
    }
    // A router that does not see a cell's own Via1 cuts may drop its own Via1 onto one (V1.a)
    let cuts: Vec<Rect> = cell.shapes.iter().filter(|(l, _)| *l == Layer::Via1).map(|(_, r)| *r).collect();
    let owner = |cut: &Rect| {
        cell.pins
            .iter()
            .position(|p| p.shapes.iter().any(|(l, r)| *l == Layer::Metal2 && r.contains(cut)))
    };
    for port in ports {
        let pin = cell
            .pin(port)
            .ok_or_else(|| format!("{}: port {port} has no pin in the layout", cell.name))?;
        let mut shapes = pin.shapes.clone();
        let index = cell.pins.iter().position(|p| p.name == pin.name);
        shapes.extend(cuts.iter().filter(|c| owner(c) == index).map(|c| (Layer::Via1, *c)));
        let mut lef_pin = LefPin {
            name: pin.name.clone(),
            ports: vec![LefPort {
                class: None,
                layers: layer_geometries(&shapes),
            }],
            ..Default::default()
        };
        lef_pin.direction = Some(match pin.direction {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            Direction::Inout => LefPinDirection::Inout,
        });
        lef_pin.use_ = Some(match pin.usage {
            PinUse::Signal => LefPinUse::Signal,
            PinUse::Power => LefPinUse::Power,
            PinUse::Ground => LefPinUse::Ground,
        });
        if pin.usage != PinUse::Signal {
            lef_pin.shape = Some(lef21::LefPinShape::Abutment);
        }
        mac.pins.push(lef_pin);
    }
    let pin_shapes: Vec<(Layer, Rect)> = cell.pins.iter().flat_map(|p| p.shapes.clone()).collect();
    let obstructions: Vec<(Layer, Rect)> = cell
        .shapes
        .iter()
        .filter(|(l, _)| l.is_metal())
        .filter(|s| !pin_shapes.contains(s))
        .cloned()
        .collect();
    let loose_cuts: Vec<(Layer, Rect)> = cuts.iter().filter(|c| owner(c).is_none()).map(|c| (Layer::Via1, *c)).collect();
    // OpenROAD checks a layer's obstructions without DESIGNRULEWIDTH as one polygon at every pin
    // access point, which took 54 s of pin access for mux4_sleepystack_x2 against 4 s with it.
    mac.obs = layer_geometries(&obstructions);
    for geometries in &mut mac.obs {
        let rects: Vec<Rect> = obstructions
            .iter()
            .filter(|(l, _)| l.lef_name() == Some(geometries.layer_name.as_str()))
            .map(|(_, r)| *r)
            .collect();
        geometries.spacing = Some(LefLayerSpacing::DesignRuleWidth(dec(obstruction_width(&rects))));
    }
    mac.obs.extend(layer_geometries(&loose_cuts));
    Ok(mac)
}

fn lef_text(lib: &LefLibrary) -> Result<String, String> {
    let text = lib.to_string().map_err(|e| format!("lef21: {e:?}"))?;
    Ok(mend_lef21(&text))
}

/// lef21 0.2 ends the MACRO and SITE statements and a site's END with a semicolon, and writes a
/// site's CLASS with no blank before its semicolon. The LEF reference and OpenROAD's reader refuse
/// both, so those semicolons are dropped or spaced, and trailing blanks go too.
pub fn mend_lef21(text: &str) -> String {
    let mut out = String::new();
    for line in text.lines() {
        let line = line.trim_end();
        let top_level = !line.starts_with(' ');
        let statement = line.starts_with("MACRO ") || (top_level && (line.starts_with("SITE ") || line.starts_with("END ")));
        let mended = match line.strip_suffix(" ;") {
            Some(head) if statement => head.trim_end().to_string(),
            _ => match line.strip_suffix(';') {
                Some(head) if !head.ends_with(' ') => format!("{head} ;"),
                _ => line.to_string(),
            },
        };
        out.push_str(&mended);
        out.push('\n');
    }
    out
}

fn header() -> LefLibrary {
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib
}

pub fn lef_cell_text(rules: &Rules, cell: &Cell, ports: &[&str]) -> Result<String, String> {
    let mut lib = header();
    lib.macros.push(lef_macro(rules, cell, ports)?);
    lef_text(&lib)
}

pub fn lef_site_text(rules: &Rules) -> Result<String, String> {
    let mut lib = header();
    lib.sites.push(LefSite {
        name: rules.template.site_name.clone(),
        class: LefSiteClass::Core,
        size: (dec(rules.template.site_width), dec(rules.row_height())),
        symmetry: Some(vec![LefSymmetry::Y]),
        row_pattern: Default::default(),
    });
    lef_text(&lib)
}
