use crate::common;

use std::process::Command;

use common::{project, scratch};

/// X of a cell's hand-written model at each vector, given as (port, value) pairs in the order of
/// the vectors. Each vector is applied for 1 ns and X is printed as 0, 1, x or z.
fn simulate(cell: &str, ports: &[&str], vectors: &[&[(&str, char)]]) -> Vec<char> {
    simulate_output(cell, ports, "X", vectors)
}

/// The same for a cell whose output is `output`.
fn simulate_output(cell: &str, ports: &[&str], output: &str, vectors: &[&[(&str, char)]]) -> Vec<char> {
    let dir = scratch(&format!("model-{cell}"));
    let mut bench = String::from("`timescale 1ns / 1ps\nmodule bench;\n");
    for p in ports {
        bench.push_str(&format!("  reg {p};\n"));
    }
    bench.push_str(&format!("  wire {output};\n"));
    let connections: Vec<String> = ports.iter().map(|p| format!(".{p}({p})")).collect();
    bench.push_str(&format!("  {cell} dut ({}, .{output}({output}));\n  initial begin\n", connections.join(", ")));
    for vector in vectors {
        for (pin, value) in *vector {
            bench.push_str(&format!("    {pin} = 1'b{value};\n"));
        }
        bench.push_str(&format!("    #1 $display(\"X=%b\", {output});\n"));
    }
    bench.push_str("    $finish;\n  end\nendmodule\n");
    let bench_file = dir.join("bench.v");
    std::fs::write(&bench_file, bench).unwrap();
    let model = project().join(format!("cells/{cell}/{cell}.v"));
    let compiled = dir.join("bench.vvp");
    let status = Command::new("iverilog")
        .arg("-o")
        .arg(&compiled)
        .arg(&bench_file)
        .arg(&model)
        .status()
        .expect("iverilog must be on the path for the model tests");
    assert!(status.success(), "iverilog refused the model of {cell}");
    let output = Command::new("vvp").arg("-n").arg(&compiled).output().expect("vvp must be on the path");
    assert!(output.status.success(), "vvp failed on the model of {cell}");
    let text = String::from_utf8_lossy(&output.stdout);
    let found: Vec<char> = text
        .lines()
        .filter_map(|l| l.strip_prefix("X="))
        .map(|v| v.trim().chars().next().unwrap())
        .collect();
    assert_eq!(found.len(), vectors.len(), "{cell}: {text}");
    found
}

const MUX_SLEEP_PORTS: &[&str] = &["A0", "A1", "A2", "A3", "S0", "S1", "SLEEP", "SLEEP_B"];

fn inputs(a: [char; 4], s0: char, s1: char, sleep: char, sleep_b: char) -> Vec<(&'static str, char)> {
    vec![
        ("A0", a[0]),
        ("A1", a[1]),
        ("A2", a[2]),
        ("A3", a[3]),
        ("S0", s0),
        ("S1", s1),
        ("SLEEP", sleep),
        ("SLEEP_B", sleep_b),
    ]
}

#[test]
fn the_zigzag_model_is_unknown_asleep_off_its_sleep_vector() {
    let cases = [
        // awake, A0 selected at 1 and then at 0
        (inputs(['1', '0', '0', '0'], '0', '0', '0', '1'), '1'),
        (inputs(['0', '1', '1', '1'], '0', '0', '0', '1'), '0'),
        // asleep at the sleep vector: X is held low
        (inputs(['0', '0', '0', '0'], '0', '0', '1', '0'), '0'),
        // asleep with S1 = S0 = 0 and A0 = 1 (the case of the review): the gated stages leave X floating
        (inputs(['1', '0', '0', '0'], '0', '0', '1', '0'), 'x'),
        // asleep with only a select high, or only an unselected input high
        (inputs(['0', '0', '0', '0'], '1', '0', '1', '0'), 'x'),
        (inputs(['0', '0', '0', '1'], '0', '0', '1', '0'), 'x'),
        // a sleep pair that is not complementary
        (inputs(['1', '0', '0', '0'], '0', '0', '0', '0'), 'x'),
        (inputs(['0', '0', '0', '0'], '0', '0', '1', '1'), 'x'),
    ];
    let vectors: Vec<&[(&str, char)]> = cases.iter().map(|(v, _)| v.as_slice()).collect();
    let found = simulate("mux4_zigzag_x2", MUX_SLEEP_PORTS, &vectors);
    let wanted: Vec<char> = cases.iter().map(|(_, x)| *x).collect();
    assert_eq!(found, wanted);
}

#[test]
fn the_sleep_model_floats_asleep_whatever_its_inputs() {
    let cases = [
        (inputs(['0', '0', '1', '0'], '0', '1', '0', '1'), '1'),
        (inputs(['0', '0', '1', '0'], '0', '1', '1', '0'), 'z'),
        (inputs(['0', '0', '0', '0'], '0', '0', '1', '0'), 'z'),
        (inputs(['0', '0', '1', '0'], '0', '1', '1', '1'), 'x'),
        (inputs(['0', '0', '1', '0'], '0', '1', 'x', 'x'), 'x'),
    ];
    let vectors: Vec<&[(&str, char)]> = cases.iter().map(|(v, _)| v.as_slice()).collect();
    let found = simulate("mux4_sleep_x2", MUX_SLEEP_PORTS, &vectors);
    let wanted: Vec<char> = cases.iter().map(|(_, x)| *x).collect();
    assert_eq!(found, wanted);
}

#[test]
fn the_stack_model_selects_like_the_base_model_at_every_vector() {
    let ports = ["A0", "A1", "A2", "A3", "S0", "S1"];
    let levels: Vec<Vec<(&str, char)>> = (0..64u32)
        .map(|i| ports.iter().enumerate().map(|(b, p)| (*p, if i >> b & 1 == 1 { '1' } else { '0' })).collect())
        .collect();
    let vectors: Vec<&[(&str, char)]> = levels.iter().map(|v| v.as_slice()).collect();
    let stack = simulate("mux4_stack_x2", &ports, &vectors);
    let base = simulate("mux4_base_x2", &ports, &vectors);
    assert_eq!(stack, base);
    // every data input is selected once with each value, so X takes both levels
    assert!(stack.contains(&'0') && stack.contains(&'1') && !stack.contains(&'x'));
}

#[test]
fn a_model_that_does_not_compile_fails_the_test() {
    let result = std::panic::catch_unwind(|| simulate("no_such_cell", &["A"], &[&[("A", '0')]]));
    assert!(result.is_err());
}

const LATCH_SLEEP_PORTS: &[&str] = &["D", "EN", "SLEEP", "SLEEP_B"];

fn latch(d: char, en: char, sleep: char, sleep_b: char) -> Vec<(&'static str, char)> {
    vec![("D", d), ("EN", en), ("SLEEP", sleep), ("SLEEP_B", sleep_b)]
}

fn latch_q(cases: &[(Vec<(&'static str, char)>, char)]) -> (Vec<char>, Vec<char>) {
    let vectors: Vec<&[(&str, char)]> = cases.iter().map(|(v, _)| v.as_slice()).collect();
    let found = simulate_output("cfglat_sleepystack", LATCH_SLEEP_PORTS, "Q", &vectors);
    (found, cases.iter().map(|(_, q)| *q).collect())
}

#[test]
fn the_sleepy_latch_model_holds_asleep_with_en_low() {
    let (found, wanted) = latch_q(&[
        (latch('1', '1', '0', '1'), '1'),
        (latch('1', '0', '0', '1'), '1'),
        (latch('0', '0', '1', '0'), '1'),
        (latch('1', '0', '1', '0'), '1'),
        (latch('0', '0', '0', '1'), '1'),
        (latch('0', '1', '0', '1'), '0'),
        (latch('0', '0', '0', '1'), '0'),
        (latch('1', '0', '1', '0'), '0'),
        (latch('1', '0', '0', '1'), '0'),
    ]);
    assert_eq!(found, wanted);
}

#[test]
fn the_sleepy_latch_model_is_unknown_after_en_high_asleep_until_an_awake_write() {
    // EN high first, then SLEEP rising, D moving, EN falling and SLEEP falling
    let (found, wanted) = latch_q(&[
        (latch('1', '1', '0', '1'), '1'),
        (latch('1', '1', '1', '0'), 'x'),
        (latch('0', '1', '1', '0'), 'x'),
        (latch('0', '0', '1', '0'), 'x'),
        (latch('0', '0', '0', '1'), 'x'),
        (latch('1', '0', '0', '1'), 'x'),
        (latch('1', '1', '0', '1'), '1'),
        (latch('1', '0', '0', '1'), '1'),
    ]);
    assert_eq!(found, wanted);
}

#[test]
fn the_sleepy_latch_model_is_unknown_when_en_rises_asleep_or_the_sleep_pair_is_not_complementary() {
    let (found, wanted) = latch_q(&[
        (latch('0', '1', '0', '1'), '0'),
        (latch('0', '0', '0', '1'), '0'),
        (latch('0', '0', '1', '0'), '0'),
        (latch('0', '1', '1', '0'), 'x'),
        (latch('1', '1', '0', '1'), '1'),
        (latch('1', '0', '0', '1'), '1'),
        // SLEEP_B low alone counts as asleep, and so does an unknown SLEEP
        (latch('1', '1', '0', '0'), 'x'),
        (latch('0', '1', '0', '1'), '0'),
        (latch('0', '1', 'x', '1'), 'x'),
        (latch('0', '0', 'x', '1'), 'x'),
        (latch('0', '1', '0', '1'), '0'),
        (latch('0', '0', '0', '1'), '0'),
    ]);
    assert_eq!(found, wanted);
}
