`timescale 1ns / 1ps

// ngspice d_cosim wrapper (Icarus through ivlng)
//
// d_cosim sees one input vector, made of the input ports in the order below,
// and one output vector. Inside each port the first node of the vector is the
// most significant bit, so the nodes run in the order written in the
// concatenations:
//
//   input  0 to 8    clk rst_n start abort code[4] .. code[0]
//   input  9 to 16   cathodic_width[7] .. cathodic_width[0]
//   input  17 to 24  interphase_width[7] .. interphase_width[0]
//   input  25 to 32  anodic_width[7] .. anodic_width[0]
//   input  33 to 40  short_width[7] .. short_width[0]
//   output 0 to 4    bits[4] .. bits[0]
//   output 5 to 9    cathodic anodic short busy refused
//
// The inputs are split over two ports because the Icarus shim carries each
// port in one 32-bit word and stalls on a wider one.

module sequencer_cosim (
    input  logic [8:0]  control,
    input  logic [31:0] widths,
    output logic [9:0]  status
);

    logic [4:0] bits;
    logic       cathodic, anodic, short, busy, refused;

    pulse_sequencer sequencer (
        .clk              (control[8]),
        .rst_n            (control[7]),
        .start            (control[6]),
        .abort            (control[5]),
        .code             (control[4:0]),
        .cathodic_width   (widths[31:24]),
        .interphase_width (widths[23:16]),
        .anodic_width     (widths[15:8]),
        .short_width      (widths[7:0]),
        .bits             (bits),
        .cathodic         (cathodic),
        .anodic           (anodic),
        .short            (short),
        .busy             (busy),
        .refused          (refused)
    );

    assign status = {bits, cathodic, anodic, short, busy, refused};

endmodule
