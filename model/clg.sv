// Control generator of the tracking compensation, as logic without delays.
// QO holds the last decision while CLK is high, and TR holds whether D changed
// in the cycle while CLK is low. CHP or CHN opens the charge window from CLK's
// rise until D changes, DMP dumps from the change until the next rise, and CLR
// clears C_C through every cycle without a change and for a short time at the
// start of every cycle, until clk_late rises.
module clg (
    input  logic clk,
    input  logic clk_late,
    input  logic d,
    input  logic rst_n,
    output logic chp,
    output logic chn,
    output logic dmp,
    output logic clr
);

    logic qo;
    logic tr;
    logic change;

    // decision latches
    always_latch
        if (!rst_n)
            qo <= 1'b0;
        else if (!clk)
            qo <= d;

    always_comb change = d ^ qo;

    always_latch
        if (!rst_n)
            tr <= 1'b0;
        else if (clk)
            tr <= change;

    // window, dump and clear
    // The clear is held off whenever D disagrees with QO, which matters at a
    // delay near 0.6 of a period and during reset with D high.
    always_comb begin
        chp = clk & ~change & ~qo;
        chn = clk & ~change & qo;
        dmp = change | (tr & ~clk);
        clr = ~change & ((~clk & ~tr) | (clk & ~clk_late));
    end

endmodule
