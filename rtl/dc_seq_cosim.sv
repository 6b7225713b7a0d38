// ---------------------------------------------------------------------------
// dc_seq_cosim.sv  d_cosim wrapper: one input vector, one output vector
// ---------------------------------------------------------------------------
// ivlng maps the d_cosim port list MSB first onto each vector:
//   din  = {clk, rstn, gain[4:0], test, fastcnt[7:0]}          16 bits
//   dout = {sel1[12:0], sel2[12:0], fast, hold}                28 bits
// Both stay within the 32 bits ivlng handles per port.
`timescale 1ps/1ps
module dc_seq_cosim (
    input  wire [15:0] din,
    output wire [27:0] dout
);
    dc_seq u_seq (
        .clk     (din[15]),
        .rstn    (din[14]),
        .gain    (din[13:9]),
        .test    (din[8]),
        .fastcnt (din[7:0]),
        .sel1    (dout[27:15]),
        .sel2    (dout[14:2]),
        .fast    (dout[1]),
        .hold    (dout[0])
    );
endmodule
