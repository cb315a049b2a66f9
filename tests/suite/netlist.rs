use usher::characterise::netlist::{Decimal, canonical};

const HEAD: &str = "* cell, extracted by Magic\n.subckt cell A Y VDD VSS\n";

fn netlist(body: &str) -> String {
    format!("{HEAD}{body}.ends cell\n")
}

#[test]
fn parallel_capacitors_merge_whatever_their_split_and_order() {
    let split = netlist("Cw0 A Y 3.6655e-17\nCw1 Y A 5.055e-17\nCw2 A VSS 1e-17\n");
    let whole = netlist("Cw7 VSS A 1.0e-17\nCw3 A Y 8.7205e-17\n");
    assert_eq!(canonical(&split).unwrap(), canonical(&whole).unwrap());
    assert!(canonical(&whole).unwrap().contains("C0 A VSS 1e-17\nC1 A Y 8721e-20\n"));
}

#[test]
fn devices_and_resistors_take_one_order_and_resistors_new_names() {
    let one = netlist("X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nX0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\nRw0 Y Y_1 8.8\nRw1 A A_1 15.0\n");
    let other = netlist("Rw9 A_1 A 15.0\nX0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\nRw4 Y Y_1 8.8\nX1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n");
    let text = canonical(&one).unwrap();
    assert_eq!(text, canonical(&other).unwrap());
    assert!(text.starts_with(HEAD));
    assert!(text.contains("X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\nX1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nR0 A A_1 15.0\nR1 Y Y_1 8.8\n"));
    assert!(text.ends_with(".ends cell\n"));
}

#[test]
fn a_continuation_joins_its_line() {
    let wrapped = netlist("X0 Y A VDD VDD sg13_lv_pmos\n+ w=1.12u l=0.13u\n");
    let flat = netlist("X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n");
    assert_eq!(canonical(&wrapped).unwrap(), canonical(&flat).unwrap());
}

#[test]
fn a_sum_rounds_to_four_digits_with_halves_away_from_zero() {
    let text = |v: &str| Decimal::parse(v).unwrap().rounded(4).text();
    assert_eq!(text("1.23449e-16"), "1234e-19");
    assert_eq!(text("1.2345e-16"), "1235e-19");
    assert_eq!(text("-1.2345e-16"), "-1235e-19");
    assert_eq!(text("2.78e-17"), text("2.7800e-17"));
    assert_eq!(text("278e-19"), "278e-19");
    assert_eq!(text("0"), "0e0");
}

#[test]
fn decimal_sums_are_exact() {
    let parts: Vec<Decimal> = ["0.1e-15", "0.2e-15"].iter().map(|v| Decimal::parse(v).unwrap()).collect();
    assert_eq!(Decimal::sum(&parts).unwrap().text(), "3e-16");
    let parts: Vec<Decimal> = ["1e-15", "2.5e-17", "-5e-17"].iter().map(|v| Decimal::parse(v).unwrap()).collect();
    assert_eq!(Decimal::sum(&parts).unwrap().text(), "975e-18");
    assert!(Decimal::sum(&[]).is_none());
}

#[test]
fn a_garbled_number_does_not_parse() {
    for bad in ["", ".", "abc", "1.2.3", "1e", "1e-x", "1.5f", "--1"] {
        assert!(Decimal::parse(bad).is_none(), "{bad}");
    }
}

#[test]
fn a_garbled_netlist_fails() {
    for body in [
        "Cw0 A Y\n",
        "Cw0 A Y abc\n",
        "Rw0 A Y 1 2\n",
        "L1 A Y 1e-9\n",
        "Cw0 A Y 1e-17 extra\n",
    ] {
        assert!(canonical(&netlist(body)).is_err(), "{body}");
    }
    assert!(canonical("Cw0 A Y 1e-17\n").is_err());
    assert!(canonical("+ w=1u\n").is_err());
    assert!(canonical(&format!("{HEAD}Cw0 A Y 1e-17\n")).is_err());
    assert!(canonical(&format!("{HEAD}{HEAD}.ends cell\n.ends cell\n")).is_err());
    assert!(canonical(".ends cell\n").is_err());
}
