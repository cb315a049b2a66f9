use crate::common;

use common::*;
use usher::cells;
use usher::geom::{Cell, CellClass, Layer, Mos, MosKind, Rect, cut_array, via1_cuts};
use usher::rules::Rules;
use usher::write;

fn rules() -> Rules {
    Rules::load_checked(&rules_file()).unwrap()
}

fn contacts_per_column(width: i64) -> usize {
    let rules = rules();
    let mos = Mos::new(&rules, MosKind::Nmos, 500, 1000, width, 130, 1).unwrap();
    assert_eq!(mos.diffusions[0].len(), mos.diffusions[1].len());
    mos.diffusions[0].len()
}

#[test]
fn contact_count_steps_where_one_more_contact_fits() {
    // n contacts of 0.16 at 0.18 with 0.07 enclosure need 0.34 n - 0.04 um
    assert_eq!(contacts_per_column(635), 1);
    assert_eq!(contacts_per_column(640), 2);
    assert_eq!(contacts_per_column(975), 2);
    assert_eq!(contacts_per_column(980), 3);
}

#[test]
fn a_device_under_one_contact_is_refused() {
    let rules = rules();
    assert!(Mos::new(&rules, MosKind::Pmos, 500, 3000, 300, 130, 1).is_ok());
    let message = Mos::new(&rules, MosKind::Pmos, 500, 3000, 295, 130, 1).unwrap_err();
    assert!(message.contains("0.295"), "{message}");
    assert!(Mos::new(&rules, MosKind::Pmos, 500, 3000, 302, 130, 1).is_err(), "off the grid");
    assert!(Mos::new(&rules, MosKind::Pmos, 500, 3000, 600, 130, 0).is_err(), "no finger");
}

#[test]
fn a_gate_length_under_gat_a_is_refused() {
    let rules = rules();
    assert!(Mos::new(&rules, MosKind::Nmos, 500, 1000, 600, 130, 1).is_ok());
    let message = Mos::new(&rules, MosKind::Nmos, 500, 1000, 600, 125, 1).unwrap_err();
    assert!(message.contains("Gat_a"), "{message}");
}

#[test]
fn a_longer_gate_keeps_every_shape_on_the_grid_and_cnt_f_clear() {
    let rules = rules();
    for length in [130, 135, 200] {
        let mos = Mos::new(&rules, MosKind::Nmos, 500, 1000, 600, length, 3).unwrap();
        let mut cell = Cell::new("probe", 4800, 5040, CellClass::Core);
        mos.draw(&mut cell);
        cell.check_grid(rules.grid()).unwrap();
        for gate in &mos.gates {
            assert_eq!(gate.width(), length);
            for cut in mos.diffusions.iter().flatten() {
                let gap = (gate.x0 - cut.x1).max(cut.x0 - gate.x1);
                assert!(gap >= rules.rule("activ_cont_space_to_poly"), "{length}: {gap}");
            }
        }
    }
}

#[test]
fn a_device_keeps_every_contact_inside_its_active_by_cnt_c() {
    let rules = rules();
    let enclosure = rules.rule("activ_enclosure_of_cont");
    for fingers in [1, 2, 3] {
        let mos = Mos::new(&rules, MosKind::Nmos, 465, 1260, 740, 130, fingers).unwrap();
        assert_eq!(mos.gates.len(), fingers);
        assert_eq!(mos.diffusions.len(), fingers + 1);
        for cut in mos.diffusions.iter().flatten() {
            assert!(mos.activ.grow(-enclosure, -enclosure).contains(cut), "{cut:?} in {:?}", mos.activ);
        }
        for gate in &mos.gates {
            assert_eq!(gate.width(), 130);
            assert_eq!(gate.y1 - mos.activ.y1, rules.rule("poly_endcap"));
        }
    }
}

#[test]
fn gates_keep_cnt_f_from_diffusion_contacts() {
    let rules = rules();
    let mos = Mos::new(&rules, MosKind::Pmos, 465, 2620, 1120, 130, 2).unwrap();
    for gate in &mos.gates {
        for cut in mos.diffusions.iter().flatten() {
            let gap = (gate.x0 - cut.x1).max(cut.x0 - gate.x1);
            assert!(gap >= rules.rule("activ_cont_space_to_poly"), "{gap}");
        }
    }
}

#[test]
fn every_cell_is_on_the_grid_and_within_its_boundary() {
    let rules = rules();
    for name in cells::names() {
        let cell = cells::build(&rules, name).unwrap();
        cell.check_grid(rules.grid()).unwrap();
        assert_eq!(cell.height, rules.row_height());
        assert_eq!(cell.width % rules.template.site_width, 0);
        for (layer, r) in &cell.shapes {
            let reaches_out = r.x0 < 0 || r.x1 > cell.width || r.y0 < 0 || r.y1 > cell.height;
            if reaches_out {
                assert!(
                    matches!(layer, Layer::Metal1 | Layer::NWell),
                    "{name}: only the rails and NWell cross the edge, not {layer:?} {r:?}"
                );
            }
        }
    }
}

#[test]
fn via1_arrays_grow_by_one_cut_where_one_more_fits() {
    // 0.19 cuts at 0.22 with 0.01 across and 0.05 along: 1 across needs 0.21, 2 need 0.62
    let rules = rules();
    let cuts = via1_cuts(&rules);
    let count = |w: i64, h: i64| cut_array(&Rect::new(0, 0, w, h), &cuts, rules.grid()).len();
    assert_eq!(count(205, 290), 0);
    assert_eq!(count(210, 285), 0);
    assert_eq!(count(210, 290), 1);
    assert_eq!(count(615, 290), 1);
    assert_eq!(count(620, 290), 2);
    assert_eq!(count(620, 695), 2);
    assert_eq!(count(620, 700), 4);
    for cut in cut_array(&Rect::new(0, 0, 620, 700), &cuts, rules.grid()) {
        assert_eq!(cut.width(), 190);
        assert!(Rect::new(10, 50, 610, 650).contains(&cut), "{cut:?}");
    }
}

#[test]
fn an_off_grid_shape_is_refused() {
    let mut cell = Cell::new("probe", 480, 5040, CellClass::Core);
    cell.add(Layer::Metal1, Rect::new(0, 0, 162, 300));
    assert!(cell.check_grid(5).is_err());
}

#[test]
fn inverter_devices_fit_their_regions() {
    let rules = rules();
    let cell = cells::build(&rules, "inv_x1").unwrap();
    let activ = cell.shapes_on(Layer::Activ);
    assert_eq!(activ.len(), 2);
    let nmos = activ.iter().find(|r| r.y1 <= rules.nmos_top()).unwrap();
    let pmos = activ.iter().find(|r| r.y0 >= rules.pmos_bottom()).unwrap();
    assert_eq!(nmos.height(), 740);
    assert_eq!(pmos.height(), 1120);
    assert_eq!(cell.width, 3 * rules.template.site_width);
}

#[test]
fn tie_devices_sit_apart_from_their_gate_contacts() {
    let rules = rules();
    let cell = cells::build(&rules, "tie").unwrap();
    let activ = cell.shapes_on(Layer::Activ);
    assert_eq!(activ.len(), 2);
    let nmos = activ.iter().find(|r| r.y1 <= rules.nmos_top()).unwrap();
    let pmos = activ.iter().find(|r| r.y0 >= rules.pmos_bottom()).unwrap();
    assert_eq!((nmos.height(), pmos.height()), (740, 1120));
    let contacts: Vec<Rect> = cell.shapes_on(Layer::Cont).into_iter().filter(|c| c.y0 > nmos.y1 && c.y1 < pmos.y0).collect();
    assert_eq!(contacts.len(), 2, "two gate contacts in the gap");
    let (hi, lo) = (cell.pin("HI").unwrap(), cell.pin("LO").unwrap());
    let within = |pin: &usher::geom::Pin, c: &Rect| pin.shapes.iter().any(|(_, r)| r.contains(c));
    assert_eq!(contacts.iter().filter(|c| within(hi, c)).count(), 1);
    assert_eq!(contacts.iter().filter(|c| within(lo, c)).count(), 1);

    // the NMOS must leave room under the lower gate contact, the PMOS its region
    assert!(cells::tie::tie(&rules, "probe", 740, rules.pmos_top() - rules.pmos_bottom()).is_ok());
    let message = cells::tie::tie(&rules, "probe", 740, rules.pmos_top() - rules.pmos_bottom() + rules.grid()).unwrap_err();
    assert!(message.contains("does not fit the PMOS region"), "{message}");
    let message = cells::tie::tie(&rules, "probe", rules.nmos_top() - rules.nmos_bottom(), 1120).unwrap_err();
    assert!(message.contains("under its gate contact"), "{message}");
}

#[test]
fn tie_outputs_keep_the_wide_metal_rule_from_a_neighbour() {
    // each output pad is wider than 0.30 um over more than 1.0 um, so a neighbour's wire half
    // M1.b (0.09 um) inside its own side must find it M1.e (0.22 um) away
    let rules = rules();
    let cell = cells::build(&rules, "tie").unwrap();
    let (hi, lo) = (cell.pin("HI").unwrap().shapes[0].1, cell.pin("LO").unwrap().shapes[0].1);
    assert!(hi.width() > 300 && hi.height() > 1000, "{hi:?}");
    assert!(lo.width() > 300 && lo.height() > 1000, "{lo:?}");
    assert_eq!(hi.x0, 130);
    assert_eq!(cell.width - lo.x1, 130);
}

#[test]
fn every_metal1_shape_keeps_its_side_margin() {
    let rules = rules();
    for name in cells::names() {
        let cell = cells::build(&rules, name).unwrap();
        for r in cell.shapes_on(Layer::Metal1) {
            if r.x0 <= 0 && r.x1 >= cell.width {
                continue; // a rail, shared with the neighbour
            }
            let left = rules.metal1_side_margin(r.x1, r.height());
            let right = rules.metal1_side_margin(cell.width - r.x0, r.height());
            assert!(r.x0 >= left && cell.width - r.x1 >= right, "{name}: {r:?} within {left} or {right} of a side");
        }
    }
}

#[test]
fn lef_reads_back_with_the_same_pins_and_size() {
    let rules = rules();
    let dir = scratch("lef");
    let parse = |name: &str, text: &str| {
        let path = dir.join(format!("{name}.lef"));
        std::fs::write(&path, text).unwrap();
        lef21::LefLibrary::open(&path).unwrap_or_else(|e| panic!("{name}: {e:?}\n{text}"))
    };
    for name in cells::names() {
        let cell = cells::build(&rules, name).unwrap();
        let ports = cells::ports(name).unwrap();
        let text = write::lef_cell_text(&rules, &cell, ports).unwrap();
        let lib = parse(name, &text);
        let mac = &lib.macros[0];
        assert_eq!(mac.name, name);
        assert_eq!(mac.size, Some((write::dec(cell.width), write::dec(cell.height))));
        let pins: Vec<&str> = mac.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(pins, ports.to_vec());
        let metal = |l: &lef21::LefLayerGeometries| l.layer_name != "Via1";
        let mut cuts = 0;
        for pin in &mac.pins {
            let drawn = cell.pin(&pin.name).unwrap();
            let layers: Vec<&lef21::LefLayerGeometries> = pin.ports.iter().flat_map(|p| &p.layers).collect();
            let count: usize = layers.iter().filter(|l| metal(l)).map(|l| l.geometries.len()).sum();
            assert_eq!(count, drawn.shapes.len(), "{name}/{}", pin.name);
            cuts += layers.iter().filter(|l| !metal(l)).map(|l| l.geometries.len()).sum::<usize>();
        }
        cuts += mac.obs.iter().filter(|l| l.layer_name == "Via1").map(|l| l.geometries.len()).sum::<usize>();
        assert_eq!(cuts, cell.shapes_on(Layer::Via1).len(), "{name}: every Via1 cut once in the LEF");
        assert_eq!(mac.site.as_deref(), Some("usher_site"));
    }
    let site = parse("site", &write::lef_site_text(&rules).unwrap());
    assert_eq!(site.sites[0].size, (write::dec(480), write::dec(5040)));
}

#[test]
fn a_via1_cut_goes_to_the_pin_whose_metal2_holds_it_and_any_other_to_the_obstructions() {
    let rules = rules();
    let mut cell = Cell::new("probe", 960, 5040, CellClass::Core);
    let pad = Rect::new(100, 2000, 500, 2300);
    cell.add_pin("A", usher::geom::Direction::Input, usher::geom::PinUse::Signal, &[(Layer::Metal1, pad), (Layer::Metal2, pad)]);
    cell.add(Layer::Via1, Rect::new(200, 2055, 390, 2245));
    cell.add(Layer::Via1, Rect::new(600, 2055, 790, 2245));
    let text = write::lef_cell_text(&rules, &cell, &["A"]).unwrap();
    let pin = &text[text.find("PIN A").unwrap()..text.find("END A").unwrap()];
    assert!(pin.contains("LAYER Via1 ;\n                RECT 0.2 2.055 0.39 2.245 ;"), "{text}");
    assert!(!pin.contains("0.6 2.055"), "{text}");
    let obs = &text[text.find("OBS").unwrap()..];
    assert!(obs.contains("LAYER Via1 ;\n            RECT 0.6 2.055 0.79 2.245 ;"), "{text}");
}

#[test]
fn lef_mending_drops_only_lef21s_stray_semicolons() {
    let text = "VERSION 5.8 ; \nSITE s ; \n    CLASS CORE;\nEND s ; \nMACRO m ; \n    SITE s ;\nEND m \n";
    let mended = write::mend_lef21(text);
    assert_eq!(mended, "VERSION 5.8 ;\nSITE s\n    CLASS CORE ;\nEND s\nMACRO m\n    SITE s ;\nEND m\n");
}

#[test]
fn a_port_without_a_pin_is_refused() {
    let rules = rules();
    let cell = cells::build(&rules, "inv_x1").unwrap();
    assert!(write::lef_cell_text(&rules, &cell, &["A", "Z", "VDD", "VSS"]).is_err());
    assert!(write::lef_cell_text(&rules, &cell, &["A", "Y", "VDD"]).is_err());
}

#[test]
fn gds_reads_back_with_every_shape_and_label() {
    let rules = rules();
    let dir = scratch("gds");
    for name in cells::names() {
        let cell = cells::build(&rules, name).unwrap();
        let path = dir.join(format!("{name}.gds"));
        write::write_gds(&rules, &cell, &path).unwrap();
        let lib = gds21::GdsLibrary::load(&path).unwrap();
        assert_eq!(lib.structs.len(), 1);
        assert_eq!(lib.structs[0].name, name);
        let boundaries = lib.structs[0]
            .elems
            .iter()
            .filter(|e| matches!(e, gds21::GdsElement::GdsBoundary(_)))
            .count();
        let pin_shapes: usize = cell.pins.iter().map(|p| p.shapes.len()).sum();
        assert_eq!(boundaries, cell.shapes.len() + pin_shapes);
        let texts = lib.structs[0]
            .elems
            .iter()
            .filter(|e| matches!(e, gds21::GdsElement::GdsTextElem(_)))
            .count();
        assert_eq!(texts, cell.labels.len());
        // the same cell twice gives the same bytes
        let again = dir.join(format!("{name}-again.gds"));
        write::write_gds(&rules, &cell, &again).unwrap();
        assert_eq!(std::fs::read(&path).unwrap(), std::fs::read(&again).unwrap());
    }
}

#[test]
fn fill_is_one_site_of_rails_and_the_well_band_with_no_devices() {
    let rules = rules();
    let fill = cells::build(&rules, "fill").unwrap();
    let inv = cells::build(&rules, "inv_x1").unwrap();
    assert_eq!(fill.width, rules.template.site_width);
    for layer in [Layer::Activ, Layer::GatPoly, Layer::Cont, Layer::Via1, Layer::Metal2] {
        assert!(fill.shapes_on(layer).is_empty(), "{layer:?}");
    }

    // the same band across the whole site as a logic cell's
    let band = |cell: &Cell, layer: Layer| {
        let shapes = cell.shapes_on(layer);
        assert_eq!(shapes.len(), 1, "{}: {layer:?}", cell.name);
        let r = shapes[0];
        (r.x0, r.x1 - cell.width, r.y0, r.y1)
    };
    assert_eq!(band(&fill, Layer::NWell), band(&inv, Layer::NWell));
    assert_eq!(band(&fill, Layer::PSd), band(&inv, Layer::PSd));

    let ports = cells::ports("fill").unwrap();
    let text = write::lef_cell_text(&rules, &fill, ports).unwrap();
    assert!(text.contains("CLASS CORE SPACER ;"), "{text}");
}

#[test]
fn obstruction_width_takes_the_widest_group_of_touching_shapes() {
    // a stub under a wider pad, and a lone strap
    let stub = Rect::new(0, 0, 160, 565);
    let pad = Rect::new(-25, 195, 185, 485);
    let strap = Rect::new(1000, 0, 1300, 2000);
    assert_eq!(write::obstruction_width(&[stub, pad]), 210);
    assert_eq!(write::obstruction_width(&[pad, stub]), 210);
    assert_eq!(write::obstruction_width(&[stub, pad, strap]), 300);
    assert_eq!(write::obstruction_width(&[strap, pad, stub]), 300);

    // an L of two thin straps counts as its whole bounding box
    let across = Rect::new(0, 0, 2000, 160);
    let up = Rect::new(1840, 0, 2000, 1000);
    assert_eq!(write::obstruction_width(&[across, up]), 1000);
    assert_eq!(write::obstruction_width(&[up, across]), 1000);

    // shapes that only meet at an edge are one group, shapes one grid step apart are not
    let left = Rect::new(0, 0, 200, 1000);
    let right = Rect::new(200, 0, 400, 1000);
    let apart = Rect::new(205, 0, 405, 1000);
    assert_eq!(write::obstruction_width(&[left, right]), 400);
    assert_eq!(write::obstruction_width(&[left, apart]), 200);
    assert_eq!(write::obstruction_width(&[]), 0);
}

#[test]
fn every_obstruction_layer_names_a_width_no_narrower_than_its_metal() {
    let rules = rules();
    for name in cells::names() {
        let cell = cells::build(&rules, name).unwrap();
        let mac = write::lef_macro(&rules, &cell, cells::ports(name).unwrap()).unwrap();
        for layer in &mac.obs {
            // cut obstructions are single vias, which spacing rules take as they are
            if layer.layer_name == "Via1" {
                assert!(layer.spacing.is_none(), "{name}: Via1 obstructions take no DESIGNRULEWIDTH");
                for geometry in &layer.geometries {
                    let lef21::LefGeometry::Shape(lef21::LefShape::Rect(a, b)) = geometry else { panic!() };
                    assert_eq!((b.x - a.x, b.y - a.y), (write::dec(190), write::dec(190)), "{name}: a Via1 obstruction is one cut");
                }
                continue;
            }
            let Some(lef21::LefLayerSpacing::DesignRuleWidth(width)) = &layer.spacing else {
                panic!("{name}: {} has no DESIGNRULEWIDTH", layer.layer_name);
            };
            for geometry in &layer.geometries {
                let lef21::LefGeometry::Shape(lef21::LefShape::Rect(a, b)) = geometry else { panic!() };
                let narrow = (b.x - a.x).min(b.y - a.y);
                assert!(narrow <= *width, "{name}: {} shape {narrow} wider than {width}", layer.layer_name);
            }
        }
    }
}
