#[path = "../common/mod.rs"]
mod common;

mod area;
mod characterise;
mod cli;
mod compile;
mod constraint;
mod core;
mod liberty;
mod models;
mod netlist;
mod pin_energy;
mod rules;
mod sleep_topologies;
mod study;
mod study_driver;
mod study_handcheck;
mod study_latch;
mod tile;
mod tile_netlist;
mod timed;
