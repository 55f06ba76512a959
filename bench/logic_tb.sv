// Control generator gate netlist against model/clg.sv
`timescale 1ns / 1ps

module logic_tb;

    // The netlist's slowest path from an input edge to an output is about
    // 1.2 ns, so outputs are compared only where every input has been still
    // for 2.5 ns, just before the next input edge. Shorter stretches (D near
    // CLK's fall at a delay of 0.6) are not compared.
    localparam real settle_ns = 2.5;
    localparam real sample_lead_ns = 0.01;

    // CLK after the first three stages of the clock chain in the netlist
    localparam real late_ns = 0.3;

    // The clear pulse is shorter than settle_ns, so after each rising edge we
    // only ask whether CLR was high at any time in the first settle_ns, polled
    // every 20 ps.
    localparam real poll_ns = 0.02;

    localparam real high_fraction = 0.65;
    localparam real fast_period_ns = 31.25;
    localparam real slow_period_ns = 125.0;
    localparam integer cycles = 240;
    localparam integer shown = 10;
    localparam integer stderr = 32'h8000_0002;

    // stimulus
    logic clk = 1'b1;
    logic d = 1'b0;
    logic rst_n = 1'b1;
    logic clk_late;
    wire vdd = 1'b1;
    wire vss = 1'b0;
    assign #(late_ns) clk_late = clk;

    // gate netlist, model and a second netlist clocked in antiphase, so that
    // each latch starts closed and unknown in one of the two copies
    wire chp, chpb, chn, chnb, dmp, dmpb, clr, clrb;
    wire mirror_chp, mirror_chpb, mirror_chn, mirror_chnb;
    wire mirror_dmp, mirror_dmpb, mirror_clr, mirror_clrb;
    logic model_chp, model_chn, model_dmp, model_clr;

    clg_gates gates (
        .clk(clk), .d(d), .rst_n(rst_n),
        .chp(chp), .chpb(chpb), .chn(chn), .chnb(chnb),
        .dmp(dmp), .dmpb(dmpb), .clr(clr), .clrb(clrb),
        .vdd(vdd), .vss(vss)
    );

    clg_gates mirror (
        .clk(~clk), .d(d), .rst_n(rst_n),
        .chp(mirror_chp), .chpb(mirror_chpb), .chn(mirror_chn), .chnb(mirror_chnb),
        .dmp(mirror_dmp), .dmpb(mirror_dmpb), .clr(mirror_clr), .clrb(mirror_clrb),
        .vdd(vdd), .vss(vss)
    );

    clg model (
        .clk(clk), .clk_late(clk_late), .d(d), .rst_n(rst_n),
        .chp(model_chp), .chn(model_chn), .dmp(model_dmp), .clr(model_clr)
    );

    // watched nets: outputs and latch states
    localparam integer watched_count = 12;
    wire [watched_count-1:0] watched = {
        chp, chpb, chn, chnb, dmp, dmpb, clr, clrb,
        gates.qo, gates.qob, gates.tr, gates.trb
    };
    wire [watched_count-1:0] mirror_watched = {
        mirror_chp, mirror_chpb, mirror_chn, mirror_chnb,
        mirror_dmp, mirror_dmpb, mirror_clr, mirror_clrb,
        mirror.qo, mirror.qob, mirror.tr, mirror.trb
    };
    string watched_names [watched_count] = '{
        "chp", "chpb", "chn", "chnb", "dmp", "dmpb", "clr", "clrb",
        "qo", "qob", "tr", "trb"
    };

    real periods [2] = '{fast_period_ns, slow_period_ns};
    real delays [6] = '{0.1, 0.2, 0.3, 0.4, 0.5, 0.6};

    integer failures = 0;
    integer samples = 0;
    integer pulse_checks = 0;
    logic [watched_count-1:0] unknown = '0;
    bit comparing = 0;
    bit watching_mirror = 0;
    realtime last_edge = 0.0;
    string phase = "reset test";
    integer seed = 7;

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= shown)
            $fdisplay(stderr, "mismatch at %0.3f ns (%s, clk=%b d=%b rst_n=%b): %s",
                      $realtime, phase, clk, d, rst_n, what);
    endtask

    task automatic compare;
        samples = samples + 1;
        for (int i = 0; i < watched_count; i++) begin
            if ($isunknown(watched[i]) || (watching_mirror && $isunknown(mirror_watched[i])))
                unknown[i] = 1'b1;
        end
        if (chp !== model_chp) fail($sformatf("chp=%b, model %b", chp, model_chp));
        if (chn !== model_chn) fail($sformatf("chn=%b, model %b", chn, model_chn));
        if (dmp !== model_dmp) fail($sformatf("dmp=%b, model %b", dmp, model_dmp));
        if (clr !== model_clr) fail($sformatf("clr=%b, model %b", clr, model_clr));
        if (chpb !== ~chp) fail($sformatf("chpb=%b with chp=%b", chpb, chp));
        if (chnb !== ~chn) fail($sformatf("chnb=%b with chn=%b", chnb, chn));
        if (dmpb !== ~dmp) fail($sformatf("dmpb=%b with dmp=%b", dmpb, dmp));
        if (clrb !== ~clr) fail($sformatf("clrb=%b with clr=%b", clrb, clr));
    endtask

    // Waits until the given time and compares just before it, if the inputs
    // have been still for settle_ns by then.
    task automatic hold_until(input realtime deadline);
        if (comparing && deadline - last_edge >= settle_ns) begin
            #(deadline - sample_lead_ns - $realtime);
            compare();
        end
        #(deadline - $realtime);
    endtask

    task automatic drive_clk(input logic value);
        if (clk !== value) last_edge = $realtime;
        clk = value;
    endtask

    task automatic drive_d(input logic value);
        if (d !== value) last_edge = $realtime;
        d = value;
    endtask

    task automatic drive_rst_n(input logic value);
        if (rst_n !== value) last_edge = $realtime;
        rst_n = value;
    endtask

    // One period from CLK's rise. D takes the decision at delay_fraction of
    // the period, and a reset edge, if any, falls in the middle of CLK low.
    task automatic cycle(input real period, input real delay_fraction, input logic decision,
                         input logic reset_level);
        realtime start;
        start = $realtime;
        drive_clk(1'b1);
        hold_until(start + delay_fraction * period);
        drive_d(decision);
        hold_until(start + high_fraction * period);
        drive_clk(1'b0);
        if (reset_level !== rst_n) begin
            hold_until(start + (1.0 + high_fraction) / 2.0 * period);
            drive_rst_n(reset_level);
        end
        hold_until(start + period);
    endtask

    // Random decisions with a reset of one to four cycles in the middle. A
    // negative delay_fraction draws a new delay from 0.1 to 0.6 every cycle.
    task automatic run_sequence(input real period, input real delay_fraction);
        integer reset_start;
        integer reset_length;
        real delay;
        logic level;
        reset_start = cycles / 2 + $unsigned($random(seed)) % 16;
        reset_length = 1 + $unsigned($random(seed)) % 4;
        for (int k = 0; k < cycles; k++) begin
            delay = delay_fraction;
            if (delay < 0.0)
                delay = 0.1 + 0.5 * ($unsigned($random(seed)) % 1001) / 1000.0;
            level = !(k >= reset_start && k < reset_start + reset_length);
            cycle(period, delay, $unsigned($random(seed)) % 2, level);
        end
    endtask

    // clear pulse at every rising edge
    always @(posedge clk) begin : pulse_check
        bit gate_high;
        bit model_high;
        realtime start;
        if (comparing) begin
            gate_high = 0;
            model_high = 0;
            start = $realtime;
            while ($realtime - start < settle_ns) begin
                #(poll_ns);
                gate_high |= (clr === 1'b1);
                model_high |= (model_clr === 1'b1);
            end
            pulse_checks = pulse_checks + 1;
            if (gate_high != model_high)
                fail($sformatf("clear after the rising edge at %0.3f ns: netlist %0d, model %0d",
                               start, gate_high, model_high));
        end
    end

    initial begin
        integer started_unknown;
        if (`CLG_GATES_SLOWEST_NS >= settle_ns)
            $fatal(1, "the netlist's slowest path of %0.3f ns is not shorter than the %0.1f ns settling time",
                   `CLG_GATES_SLOWEST_NS, settle_ns);

        // reset test: CLK held high, then low, then clocked, all from unknown states
        #5;
        started_unknown = ($isunknown(gates.qo) || $isunknown(mirror.qo))
                        + ($isunknown(gates.tr) || $isunknown(mirror.tr));
        if (started_unknown != 2)
            $fatal(1, "the reset test did not start from unknown latches");
        drive_rst_n(1'b0);
        comparing = 1;
        watching_mirror = 1;
        hold_until($realtime + 10.0);
        drive_d(1'b1);
        hold_until($realtime + 10.0);
        drive_clk(1'b0);
        hold_until($realtime + 10.0);
        drive_d(1'b0);
        hold_until($realtime + 10.0);
        for (int k = 0; k < 4; k++)
            cycle(fast_period_ns, 0.3, k % 2, k < 3 ? 1'b0 : 1'b1);
        watching_mirror = 0;

        // decision sequences
        foreach (periods[p]) begin
            foreach (delays[i]) begin
                phase = $sformatf("period %0.2f ns, delay %0.1f", periods[p], delays[i]);
                run_sequence(periods[p], delays[i]);
            end
            phase = $sformatf("period %0.2f ns, random delay", periods[p]);
            run_sequence(periods[p], -1.0);
        end

        if (samples < 1000 || pulse_checks < 1000)
            $fatal(1, "only %0d samples and %0d pulse checks were made", samples, pulse_checks);
        for (int i = 0; i < watched_count; i++)
            if (unknown[watched_count-1-i])
                $fdisplay(stderr, "unknown after reset: %s", watched_names[i]);
        $display("samples %0d, pulse checks %0d", samples, pulse_checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
