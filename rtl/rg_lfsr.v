// rg_lfsr: the code source of the rhogate header, a Fibonacci LFSR with a registered code
//
// WIDTH and TAPS below are the one source of truth for the LFSR's width and taps: the Python
// model (rhogate/model/lfsr.py) and the generated XSPICE subcircuit (benches/rg_lfsr_xspice.sp)
// read them from these two parameter lines. Keep each on a line of its own, in this form.
//
// TAPS is a mask: bit t-1 set for tap t. The central case 4'b1100 is taps (4, 3), the
// polynomial x^4 + x^3 + 1, period 15 (architecture, section 5).
//
// Convention: feedback fb = XOR of the tapped state bits; the state shifts toward the MSB and
// fb enters bit 0. From seed 0001 the state goes 1, 2, 4, 9, 3, 6, 13, 10, 5, 11, 7, 15, 14,
// 12, 8 and back to 1.
//
// Reset (rst_n low, asynchronous): state 0001, code 0.
// Load (load high at a clock edge, synchronous): state takes seed; an all-zero seed loads 0001,
// so the state never takes the all-zero value, from which an LFSR never leaves.
// Code: registered, code takes the state at every clock edge, so it lags the state by one
// clock (with load held, code still takes the state from before the load).
module rg_lfsr #(
    parameter WIDTH = 4,
    parameter [WIDTH-1:0] TAPS = 4'b1100
) (
    input clk,
    input rst_n,
    input load,
    input [WIDTH-1:0] seed,
    output reg [WIDTH-1:0] code
);

    // the state the LFSR takes after reset and in place of an all-zero seed: 0...01
    localparam [WIDTH-1:0] ONE = {{(WIDTH-1){1'b0}}, 1'b1};

    reg [WIDTH-1:0] state;
    wire fb = ^(state & TAPS);
    wire [WIDTH-1:0] seed_loaded = (seed == {WIDTH{1'b0}}) ? ONE : seed;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= ONE;
            code <= {WIDTH{1'b0}};
        end else begin
            state <= load ? seed_loaded : {state[WIDTH-2:0], fb};
            code <= state;
        end
    end

endmodule
