// Read/write sequencer for QUESP. Each rising CLK edge with CE high registers the
// address and raises the flags for that cycle: the region (words 0 to 3 are hot),
// the direction, and RAIL_W on a hot write or SEL_H or SEL_C on a read. Four one-hot
// flops hold the kind of access, and the region and write flags are their ORs, so
// only four flags clock every cycle. With CE low the flags drop and the address and
// data registers hold. The data register sits behind the kit's clock gate and loads
// only on writes, to save its clock power.

module quesp_sequencer (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [3:0]  AR,
    output logic [15:0] DR,
    output logic        ACC_H,
    output logic        ACC_C,
    output logic        WR,
    output logic        RAIL_W,
    output logic        SEL_H,
    output logic        SEL_C
);

    logic hot;
    logic write_enable;
    logic cold_write;
    logic data_clock;

    assign hot          = A[3:2] == 2'b00;
    assign write_enable = CE & WE;

    // address register: reset with the clock, so that a reset in the middle of an
    // access never moves the address under an open row; the flags below clear at once
    always_ff @(posedge CLK) begin
        if (!RST_N)
            AR <= '0;
        else if (CE)
            AR <= A;
    end

    // access flags, one-hot: hot write, hot read, cold write, cold read
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            RAIL_W     <= 1'b0;
            SEL_H      <= 1'b0;
            cold_write <= 1'b0;
            SEL_C      <= 1'b0;
        end else begin
            RAIL_W     <= write_enable & hot;
            SEL_H      <= CE & ~WE & hot;
            cold_write <= write_enable & ~hot;
            SEL_C      <= CE & ~WE & ~hot;
        end
    end

    // An OR can dip for a moment after the rising edge, as one flop falls and another
    // rises. The timing block acts on the flags only in the low phase, long after.
    assign ACC_H = RAIL_W | SEL_H;
    assign ACC_C = cold_write | SEL_C;
    assign WR    = RAIL_W | cold_write;

    // gated data register
    sky130_fd_sc_hd__dlclkp_1 data_gate (
        .CLK  (CLK),
        .GATE (write_enable),
        .GCLK (data_clock)
    );

    always_ff @(posedge data_clock or negedge RST_N) begin
        if (!RST_N)
            DR <= '0;
        else
            DR <= D;
    end

endmodule
