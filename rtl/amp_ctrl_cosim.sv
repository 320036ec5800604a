`timescale 1ps/1ps

// one vector each way, because vlnggen reorders separate ports
module amp_ctrl_cosim (
    input  logic [7:0] din,
    output logic [5:0] dout
);

    amp_ctrl controller (
        .clk(din[7]),
        .en(din[6]),
        .\reg (din[5]),
        .hi(din[4]),
        .band(din[3:1]),
        .dec(din[0]),
        .code(dout[5:3]),
        .sel(dout[2:1]),
        .ready(dout[0])
    );

endmodule
