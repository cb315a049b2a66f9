use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use usher::cells;
use usher::characterise;
use usher::rules::Rules;
use usher::study;
use usher::tile;
use usher::write;

const USAGE: &str = "usage: usher COMMAND [--rules FILE] [--out DIR] [ARGS]
  rules [--get NAME]     check the template against the kit and print every derived value
  cells                  list the library's cells
  gds [CELL ...]         write build/gds/CELL.gds
  lef [CELL ...]         write build/lef/CELL.lef and the site's LEF
  area CELL              print the cell's boundary in database units: x0 y0 x1 y1
  characterise [CELL ...] [--jobs N] [--ngspice PROGRAM]
                         simulate build/extracted/CELL.spice at every corner of signoff/usher.toml and
                         write build/lib/usher_CORNER.lib and build/verilog/CELL.v
  benches                write the study's ngspice decks, build/benches/study_CELL.sp and switching_CELL.sp,
                         from lib/usher_CORNER.lib and the kit's Liberty, and their section of
                         signoff/usher.toml
  handcheck [RUN_FOLDER] [--ngspice PROGRAM]
                         check the study benches' logs under RUN_FOLDER/spec (build/signoff/usher) against
                         hand figures and the Liberty, and simulate a few latch constraint entries afresh
                         in build/handcheck; a miss passes only as a row hand:CHECK:CELL of signoff/pending
  timing REPORT LIBERTY  read the tile flow's longest path at one corner and hold each cell's delay on it
                         against the Liberty at its slew and load
  constraints [CELL ...] [--jobs N] [--ngspice PROGRAM]
                         simulate every setup and hold entry of the latches (both unless named) at every
                         corner afresh and hold lib/usher_CORNER.lib against them, in build/constraints";

struct Args {
    command: String,
    rules: PathBuf,
    out: Option<PathBuf>,
    get: Option<String>,
    jobs: Option<usize>,
    ngspice: PathBuf,
    rest: Vec<String>,
}

fn parse(mut argv: impl Iterator<Item = String>) -> Result<Args, String> {
    let command = argv.next().ok_or_else(|| USAGE.to_string())?;
    let mut args = Args {
        command,
        rules: PathBuf::from("tech/rules.toml"),
        out: None,
        get: None,
        jobs: None,
        ngspice: PathBuf::from("ngspice"),
        rest: Vec::new(),
    };
    while let Some(a) = argv.next() {
        match a.as_str() {
            "--rules" => args.rules = PathBuf::from(argv.next().ok_or("--rules needs a file")?),
            "--out" => args.out = Some(PathBuf::from(argv.next().ok_or("--out needs a folder")?)),
            "--get" => args.get = Some(argv.next().ok_or("--get needs a name")?),
            "--ngspice" => args.ngspice = PathBuf::from(argv.next().ok_or("--ngspice needs a program")?),
            "--jobs" => {
                let n = argv.next().ok_or("--jobs needs a count")?;
                args.jobs = Some(n.parse().ok().filter(|n| *n > 0).ok_or(format!("--jobs takes a positive count, not {n}"))?);
            }
            s if s.starts_with("--") => return Err(format!("unknown option {s}\n{USAGE}")),
            _ => args.rest.push(a),
        }
    }
    Ok(args)
}

fn selected(rest: &[String]) -> Result<Vec<String>, String> {
    if rest.is_empty() {
        return Ok(cells::names().iter().map(|s| s.to_string()).collect());
    }
    for name in rest {
        if cells::ports(name).is_none() {
            return Err(format!("no cell named {name}; the library has {}", cells::names().join(", ")));
        }
    }
    Ok(rest.to_vec())
}

fn run(args: Args) -> Result<(), String> {
    let load = |file: &Path| Rules::load_checked(file).map_err(|e| e.to_string());
    match args.command.as_str() {
        "rules" => {
            let rules = load(&args.rules)?;
            let derived = rules.derived();
            if let Some(name) = args.get {
                let (_, value) = derived
                    .iter()
                    .find(|(k, _)| *k == name)
                    .ok_or_else(|| format!("no derived value named {name}"))?;
                println!("{value}");
                return Ok(());
            }
            println!("rules {} with {}", rules.file.display(), rules.kit_json.display());
            for check in rules.checks() {
                println!("ok {check}");
            }
            for (key, value) in derived {
                println!("{key} = {value}");
            }
            Ok(())
        }
        "cells" => {
            for name in cells::names() {
                println!("{name}");
            }
            Ok(())
        }
        "gds" => {
            let rules = load(&args.rules)?;
            let out = args.out.unwrap_or_else(|| PathBuf::from("build/gds"));
            for name in selected(&args.rest)? {
                let cell = cells::build(&rules, &name)?;
                let path = out.join(format!("{name}.gds"));
                write::write_gds(&rules, &cell, &path)?;
                println!("wrote {}", path.display());
            }
            Ok(())
        }
        "lef" => {
            let rules = load(&args.rules)?;
            let out = args.out.unwrap_or_else(|| PathBuf::from("build/lef"));
            for name in selected(&args.rest)? {
                let cell = cells::build(&rules, &name)?;
                let ports = cells::ports(&name).unwrap_or(&[]);
                let text = write::lef_cell_text(&rules, &cell, ports)?;
                let path = out.join(format!("{name}.lef"));
                write::write_atomic(&path, text.as_bytes())?;
                println!("wrote {}", path.display());
            }
            let site = out.join(format!("{}.lef", rules.template.site_name));
            write::write_atomic(&site, write::lef_site_text(&rules)?.as_bytes())?;
            println!("wrote {}", site.display());
            Ok(())
        }
        "area" => {
            let rules = load(&args.rules)?;
            let [name] = args.rest.as_slice() else {
                return Err(format!("area takes one cell\n{USAGE}"));
            };
            let cell = cells::build(&rules, name)?;
            let b = cell.boundary();
            println!("{} {} {} {}", b.x0, b.y0, b.x1, b.y1);
            Ok(())
        }
        "characterise" => {
            let rules = load(&args.rules)?;
            let names = selected(&args.rest)?;
            let mut areas = BTreeMap::new();
            for name in &names {
                let area = cells::build(&rules, name)?.boundary().area() as f64 / 1e6;
                areas.insert(name.clone(), area);
            }
            let opts = characterise::Options {
                config: PathBuf::from("signoff/usher.toml"),
                extracted: PathBuf::from("build/extracted"),
                runs: PathBuf::from("build/characterise"),
                lib: args.out.clone().unwrap_or_else(|| PathBuf::from("build/lib")),
                models: PathBuf::from("cells"),
                verilog: PathBuf::from("build/verilog"),
                cells: names,
                jobs: args.jobs.unwrap_or_else(characterise::default_jobs),
                kit: characterise::kit_from_env()?,
                ngspice: args.ngspice.clone(),
            };
            let started = std::time::Instant::now();
            let names = opts.cells.clone();
            let outcome = characterise::characterise(&opts, &areas)?;
            for file in &outcome.files {
                println!("wrote {}", file.display());
            }
            for s in &outcome.screened {
                println!(
                    "screened {} at {}, {}: {} states, {} classes, {} swept ({} on one side)",
                    s.cell, s.corner, s.arc, s.states, s.classes, s.swept, s.one_sided
                );
            }
            let mut total = 0.0;
            for cell in &names {
                let cost = outcome.cost.get(cell).cloned().unwrap_or_default();
                let runs: usize = cost.runs.values().sum();
                let per: Vec<String> = cost
                    .cpu
                    .iter()
                    .map(|(corner, t)| format!("{corner} {} runs {:.2} core-minutes", cost.runs[corner], t.as_secs_f64() / 60.0))
                    .collect();
                total += cost.cpu.values().map(|t| t.as_secs_f64()).sum::<f64>();
                println!("runs {cell}: {runs} ({})", per.join(", "));
                let mine: Vec<&characterise::Screened> = outcome.screened.iter().filter(|s| &s.cell == cell).collect();
                if !mine.is_empty() {
                    let sum = |f: fn(&characterise::Screened) -> usize| mine.iter().map(|s| f(s)).sum::<usize>();
                    println!(
                        "side states {cell}: {} states, {} classes, {} swept ({} on one side), over {} arcs at every corner",
                        sum(|s| s.states),
                        sum(|s| s.classes),
                        sum(|s| s.swept),
                        sum(|s| s.one_sided),
                        mine.len()
                    );
                }
            }
            println!(
                "characterise: {:.2} core-minutes of ngspice in {:.0} s",
                total / 60.0,
                started.elapsed().as_secs_f64()
            );
            Ok(())
        }
        "benches" => {
            let kit = characterise::kit_from_env()?;
            let ctx = study::context(Path::new("signoff/usher.toml"), Path::new("."), &kit)?;
            let cells = study::study_cells(&kit)?;
            let out = args.out.unwrap_or_else(|| PathBuf::from("build/benches"));
            let decks = study::decks(&ctx, &cells)?;
            for (name, text) in &decks {
                let path = out.join(format!("{name}.sp"));
                write::write_atomic(&path, text.as_bytes())?;
                println!("wrote {}", path.display());
            }
            let config = Path::new("signoff/usher.toml");
            let text = std::fs::read_to_string(config).map_err(|e| format!("cannot read {}: {e}", config.display()))?;
            let updated = study::with_section(&text, &study::bench_section(&cells, &decks))?;
            if updated != text {
                write::write_atomic(config, updated.as_bytes())?;
                println!("wrote the study benches' section of {}", config.display());
            }
            Ok(())
        }
        "handcheck" => {
            let folder = match args.rest.as_slice() {
                [] => PathBuf::from("build/signoff/usher"),
                [folder] => PathBuf::from(folder),
                _ => return Err(format!("handcheck takes one run folder at most\n{USAGE}")),
            };
            let kit = characterise::kit_from_env()?;
            study::handcheck::run(Path::new("signoff/usher.toml"), Path::new("."), &kit, &folder, &args.ngspice)
        }
        "timing" => {
            let [report, liberty] = args.rest.as_slice() else {
                return Err(format!("timing takes a report and a Liberty\n{USAGE}"));
            };
            let text = std::fs::read_to_string(report).map_err(|e| format!("cannot read {report}: {e}"))?;
            let lib = study::timing::Lookup::read(Path::new(liberty))?;
            for line in tile::check(&text, report, &lib)? {
                println!("timing: {line}");
            }
            Ok(())
        }
        "constraints" => {
            let kit = characterise::kit_from_env()?;
            let config = Path::new("signoff/usher.toml");
            let latches: Vec<String> = match args.rest.as_slice() {
                [] => vec!["cfglat_base".into(), "cfglat_sleepystack".into()],
                named => named.to_vec(),
            };
            let corners = characterise::config::Config::load(config)?.corners;
            let mut entries = Vec::new();
            for cell in &latches {
                for corner in &corners {
                    entries.extend(study::constraint::every_entry(cell, &corner.name));
                }
            }
            let jobs = args.jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()));
            let out = args.out.unwrap_or_else(|| PathBuf::from("build/constraints"));
            let results = study::constraint::check(Path::new("."), config, &kit, &entries, jobs, &out, &args.ngspice);
            let mut failures = Vec::new();
            let mut seconds = 0.0;
            for (entry, result) in &results {
                match result {
                    Ok(f) => {
                        seconds += f.cpu.as_secs_f64();
                        let verdict = if f.holds() { "pass" } else { "miss" };
                        println!("{verdict} {}: {}", entry.name(), f.text());
                        if !f.holds() {
                            failures.push(entry.name());
                        }
                    }
                    Err(e) => {
                        println!("fail {}: {e}", entry.name());
                        failures.push(entry.name());
                    }
                }
            }
            println!("constraints: {} entries, {:.2} core-minutes of ngspice", results.len(), seconds / 60.0);
            if failures.is_empty() {
                return Ok(());
            }
            Err(format!("{} of {} entries miss or cannot run:\n{}", failures.len(), results.len(), failures.join("\n")))
        }
        other => Err(format!("unknown command {other}\n{USAGE}")),
    }
}

fn main() -> ExitCode {
    match parse(std::env::args().skip(1)).and_then(run) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("usher: {}", message.trim_end());
            ExitCode::FAILURE
        }
    }
}
