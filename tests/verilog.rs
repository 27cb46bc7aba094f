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
