// ----------------------------------------------------------------------
// sequencer.v    Strobe sequencer, copy of the XSPICE models
// ----------------------------------------------------------------------

`timescale 1ps/1ps

// Every delay is a nonblocking intra-assignment delay. These are transport
// delays like those of the XSPICE gates, and a pulse shorter than the delay
// still passes. XSPICE settles its gates without delay at the operating
// point, and the macro below gives a delay of zero at time 0 to match.
`define DELAY(value) (($time == 0) ? 0 : (value))

// ----------------------------------------------------------------------
// Nine-bit counter with a top code input
// ----------------------------------------------------------------------

module sequencer_counter (
    input  wire       clk,
    input  wire       reset,
    input  wire       enable,
    output reg        wrap,
    output reg  [8:0] q,
    input  wire [8:0] top
);

    localparam GATE = 10;
    localparam FLOP = 20;

    reg  [8:0] equal;
    reg        clear;
    reg  [8:1] carry;
    reg  [8:0] sum;
    reg  [8:0] next;

    genvar index;

    // wrap when every bit equals the top code
    generate
        for (index = 0; index < 9; index = index + 1) begin : compare
            always @(q[index] or top[index])
                equal[index] <= #(`DELAY(GATE)) ~(q[index] ^ top[index]);
        end
    endgenerate

    always @(equal)          wrap  <= #(`DELAY(GATE)) &equal;
    always @(wrap or enable) clear <= #(`DELAY(GATE)) ~(wrap & enable);

    // increment by ripple carry
    always @(enable or q[0]) carry[1] <= #(`DELAY(GATE)) enable & q[0];

    generate
        for (index = 2; index < 9; index = index + 1) begin : ripple
            always @(carry[index - 1] or q[index - 1])
                carry[index] <= #(`DELAY(GATE)) carry[index - 1] & q[index - 1];
        end
    endgenerate

    always @(q[0] or enable) sum[0] <= #(`DELAY(GATE)) q[0] ^ enable;

    generate
        for (index = 1; index < 9; index = index + 1) begin : add
            always @(q[index] or carry[index])
                sum[index] <= #(`DELAY(GATE)) q[index] ^ carry[index];
        end
    endgenerate

    // next code, cleared at the top code
    generate
        for (index = 0; index < 9; index = index + 1) begin : load
            always @(sum[index] or clear)
                next[index] <= #(`DELAY(GATE)) sum[index] & clear;
        end
    endgenerate

    // State. The XSPICE flop starts from its initial condition of 0 and
    // ignores the clock at the operating point.
    initial q <= 9'd0;

    generate
        for (index = 0; index < 9; index = index + 1) begin : flop
            always @(posedge clk or posedge reset)
                if (reset)           q[index] <= #(`DELAY(FLOP)) 1'b0;
                else if ($time != 0) q[index] <= #FLOP next[index];
        end
    endgenerate

endmodule

// ----------------------------------------------------------------------
// Delay stage
// ----------------------------------------------------------------------

module sequencer_stage #(
    parameter WEIGHT = 100
) (
    input  wire in,
    output reg  out,
    input  wire select
);

    localparam GATE = 10;

    reg skip;
    reg direct_in;
    reg delayed_in;
    reg direct;
    reg delayed;

    // steer the edge into one path at the input
    always @(select)             skip       <= #(`DELAY(GATE)) ~select;
    always @(in or skip)         direct_in  <= #(`DELAY(GATE)) in & skip;
    always @(in or select)       delayed_in <= #(`DELAY(GATE)) in & select;

    always @(direct_in)          direct     <= #(`DELAY(GATE)) direct_in;
    always @(delayed_in)         delayed    <= #(`DELAY(GATE + WEIGHT)) delayed_in;
    always @(direct or delayed)  out        <= #(`DELAY(GATE)) direct | delayed;

endmodule

// ----------------------------------------------------------------------
// Sequencer
// ----------------------------------------------------------------------

module sequencer #(
    parameter HOLD = 10000
) (
    input  wire       clk,
    input  wire       reset,
    output reg        trig_digital,
    output reg        track_digital,
    output wire [8:0] step,
    input  wire [8:0] top,
    input  wire [8:0] trials
);

    localparam GATE = 10;

    reg        lead;
    reg        held;
    reg        ended;
    reg        line0;
    wire       line1;
    wire       line2;
    wire       line3;
    wire       line4;
    wire       line5;
    wire       line6;
    wire       line7;
    wire       line8;
    wire       line9;
    wire [8:0] trial;
    wire       trial_wrap;
    wire       step_wrap;
    wire       one       = 1'b1;
    wire [8:0] trial_top = trials - 9'd1;

    // trigger and strobe pulse of the hold time
    always @(clk)            trig_digital <= #(`DELAY(GATE)) clk;
    always @(trig_digital)   lead         <= #(`DELAY(GATE)) trig_digital;
    always @(trig_digital)   held         <= #(`DELAY(HOLD)) trig_digital;
    always @(held)           ended        <= #(`DELAY(GATE)) ~held;
    always @(lead or ended)  line0        <= #(`DELAY(GATE)) lead & ended;

    // binary-weighted delay line, 100 ps to 25.6 ns
    sequencer_stage #(.WEIGHT(  100)) stage0 (.in(line0), .out(line1), .select(step[0]));
    sequencer_stage #(.WEIGHT(  200)) stage1 (.in(line1), .out(line2), .select(step[1]));
    sequencer_stage #(.WEIGHT(  400)) stage2 (.in(line2), .out(line3), .select(step[2]));
    sequencer_stage #(.WEIGHT(  800)) stage3 (.in(line3), .out(line4), .select(step[3]));
    sequencer_stage #(.WEIGHT( 1600)) stage4 (.in(line4), .out(line5), .select(step[4]));
    sequencer_stage #(.WEIGHT( 3200)) stage5 (.in(line5), .out(line6), .select(step[5]));
    sequencer_stage #(.WEIGHT( 6400)) stage6 (.in(line6), .out(line7), .select(step[6]));
    sequencer_stage #(.WEIGHT(12800)) stage7 (.in(line7), .out(line8), .select(step[7]));
    sequencer_stage #(.WEIGHT(25600)) stage8 (.in(line8), .out(line9), .select(step[8]));

    always @(line9)          track_digital <= #(`DELAY(GATE)) ~line9;

    // trial counter, then the step counter once every trials periods
    sequencer_counter trial_counter (
        .clk    (track_digital),
        .reset  (reset),
        .enable (one),
        .wrap   (trial_wrap),
        .q      (trial),
        .top    (trial_top)
    );

    sequencer_counter step_counter (
        .clk    (track_digital),
        .reset  (reset),
        .enable (trial_wrap),
        .wrap   (step_wrap),
        .q      (step),
        .top    (top)
    );

endmodule

`undef DELAY
