# Logic cells of the SAR logic

source [file join [file dirname [info script]] ceral ceral.tcl]
ceral::main {
    set sizes {0.6 0.15 0.6 0.25 0.5}

    ceral::logic_cell ceral_logic_inverter {{inv a y}} {a y vdd vss} {*}$sizes build
    ceral::logic_cell ceral_nand2 {{nand a b y}} {a b y vdd vss} {*}$sizes build
    ceral::logic_cell ceral_nor2 {{nor a b y}} {a b y vdd vss} {*}$sizes build

    # Latch en while clk is low and pass clk while it is held high
    ceral::logic_cell ceral_clock_gate {
        {inv clk clkb} {tri en clkb clk nb} {inv nb n} {tri n clk clkb nb} {nor clkb nb gclk}
    } {clk en gclk vdd vss} {*}$sizes build

    # Take d on the rising edge of clk
    ceral::logic_cell ceral_flop {
        {inv clk clkb} {inv clkb clki} {tri d clkb clki m} {inv m mb} {tri mb clki clkb m}
        {tri m clki clkb s} {inv s qb} {tri qb clkb clki s} {inv qb q}
    } {clk d q vdd vss} {*}$sizes build

    # Force q low at once while rst_n is low, in both latches
    ceral::logic_cell ceral_flop_reset {
        {inv rst_n rst} {inv clk clkb} {inv clkb clki} {tri d clkb clki m} {nor m rst mb}
        {tri mb clki clkb m} {tri m clki clkb s} {nand s rst_n qb} {tri qb clkb clki s} {inv qb q}
    } {clk d rst_n q vdd vss} {*}$sizes build

    # Abut every cell in one row for the ring check
    ceral::logic_row ceral_logic_row {
        ceral_logic_inverter ceral_nand2 ceral_nor2 ceral_clock_gate ceral_flop ceral_flop_reset ceral_logic_inverter
    } build
}
