use onrow::netlist::Netlist;
use onrow::write::verilog;

fn model(text: &str) -> Result<String, String> {
    let netlist = Netlist::parse_str(text, "case.sp").map_err(|e| e.0)?;
    verilog(&netlist).map_err(|e| e.0)
}

const NAND2: &str = "\
.subckt nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
XM1 Y A n1 VSS sg13_hv_nmos w=1u l=0.45u
XM2 n1 B VSS VSS sg13_hv_nmos w=1u l=0.45u
XM3 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
XM4 Y B VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends nand2
";

#[test]
fn nand2_from_its_transistors() {
    let text = model(NAND2).unwrap();
    assert!(text.contains("module nand2 (A, B, Y);"), "{text}");
    assert!(text.contains("assign Y = (~A & ~B) | (A & ~B) | (~A & B);"), "{text}");
}

#[test]
fn nor2_from_its_transistors() {
    let nor = "\
.subckt nor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XM2 Y B VSS VSS sg13_hv_nmos w=1u l=0.45u
XM3 Y A p1 VDD sg13_hv_pmos w=2u l=0.4u
XM4 p1 B VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends nor2
";
    assert!(model(nor).unwrap().contains("assign Y = (~A & ~B);"));
}

#[test]
fn floating_output_fails() {
    let open = "\
.subckt half A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends half
";
    let message = model(open).unwrap_err();
    assert!(message.contains("Y floats or fights"), "{message}");
}

#[test]
fn mux_of_transmission_gates_from_its_transistors() {
    let mux = "\
.subckt mux2 A B S Y VDD VSS
*.PININFO A:I B:I S:I Y:O VDD:P VSS:G
XM1 SN S VSS VSS sg13_hv_nmos w=1u l=0.45u
XM2 SN S VDD VDD sg13_hv_pmos w=2u l=0.4u
XM3 Y SN A VSS sg13_hv_nmos w=1u l=0.45u
XM4 Y S A VDD sg13_hv_pmos w=2u l=0.4u
XM5 Y S B VSS sg13_hv_nmos w=1u l=0.45u
XM6 Y SN B VDD sg13_hv_pmos w=2u l=0.4u
.ends mux2
";
    let text = model(mux).unwrap();
    assert!(text.contains("module mux2 (A, B, S, Y);"), "{text}");
    assert!(
        text.contains("assign Y = (A & ~B & ~S) | (A & B & ~S) | (~A & B & S) | (A & B & S);"),
        "{text}"
    );
}

#[test]
fn tie_cell_takes_its_gate_from_a_rail() {
    let tie = "\
.subckt tiehi Y VDD VSS
*.PININFO Y:O VDD:P VSS:G
XM1 Y VSS VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends tiehi
";
    let text = model(tie).unwrap();
    assert!(
        text.contains("module tiehi (Y);\n  output Y;\n  assign Y = 1'b1;"),
        "{text}"
    );
}

#[test]
fn outputs_that_fight_fail() {
    let fight = "\
.subckt fight A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XM2 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
XM3 Y B VSS VSS sg13_hv_nmos w=1u l=0.45u
XM4 Y B VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends fight
";
    assert_eq!(model(fight).unwrap_err(), "fight: Y floats or fights for A=1 B=0");
    let swapped = fight.replace(".subckt fight A B Y", ".subckt fight B A Y");
    assert_eq!(model(&swapped).unwrap_err(), "fight: Y floats or fights for B=1 A=0");
}

#[test]
fn output_through_an_input_that_is_also_a_gate() {
    // Y follows A through a pass device gated by A itself: on for A=1 only
    let pass = "\
.subckt pass A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A A VSS sg13_hv_nmos w=1u l=0.45u
.ends pass
";
    assert_eq!(model(pass).unwrap_err(), "pass: Y floats or fights for A=0");
}

#[test]
fn inout_signal_and_too_many_inputs_fail() {
    let inout = NAND2.replace("*.PININFO A:I B:I Y:O", "*.PININFO A:I B:B Y:O");
    assert_eq!(
        model(&inout).unwrap_err(),
        "nand2: port B is an inout (B), which the model cannot drive"
    );

    let nand = |inputs: usize| {
        let names: Vec<String> = (0..inputs).map(|k| format!("A{k}")).collect();
        let mut text = format!(".subckt nand {} Y VDD VSS\n*.PININFO", names.join(" "));
        for name in &names {
            text += &format!(" {name}:I");
        }
        text += " Y:O VDD:P VSS:G\n";
        for (k, name) in names.iter().enumerate() {
            let top = if k == 0 { "Y".to_string() } else { format!("n{k}") };
            let bottom = if k + 1 == inputs {
                "VSS".to_string()
            } else {
                format!("n{}", k + 1)
            };
            text += &format!("XN{k} {top} {name} {bottom} VSS sg13_hv_nmos w=1u l=0.45u\n");
            text += &format!("XP{k} Y {name} VDD VDD sg13_hv_pmos w=2u l=0.4u\n");
        }
        text + ".ends\n"
    };
    let eight = model(&nand(8)).unwrap();
    assert_eq!(eight.matches(" | ").count(), 254, "{eight}");
    assert_eq!(
        model(&nand(9)).unwrap_err(),
        "nand: 9 inputs are too many for a truth table"
    );
}

#[test]
fn outputs_come_from_the_pininfo_line() {
    // Y is on diffusion but the line calls it an input, so the model has no output
    let text = model(&NAND2.replace("Y:O", "Y:I")).unwrap();
    assert!(
        text.contains("module nand2 (A, B, Y);\n  input A;\n  input B;\n  input Y;\nendmodule\n"),
        "{text}"
    );
}
