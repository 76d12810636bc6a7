// Sequencer with one input and two output vectors for ngspice's d_cosim.
// The first net of each vector in the A-device is the vector's top bit. Verilator
// orders the output vectors by width class, so the narrower one comes first here too.

module sequencer_cosim (
    input  logic [3:0]  pins_in,
    output logic [14:0] status_out,
    output logic [21:0] drive_out
);

    logic [8:0]         dacp, dacn;
    logic               arm, phase, cal, compen, valid, q, flag, busy;
    logic signed [10:0] code;

    sequencer core (
        .clk(pins_in[3]), .rst_n(pins_in[2]), .start(pins_in[1]), .decision(pins_in[0]),
        .dacp, .dacn, .arm, .phase, .cal, .compen, .code, .valid, .q, .flag, .busy
    );

    assign status_out = {code, valid, q, flag, busy};
    assign drive_out = {dacp, dacn, arm, phase, cal, compen};

endmodule
