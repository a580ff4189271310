`timescale 1ns/1ps

// Sequencer around the readout model: frames, then reset at every frame step
module logic_tb;

    localparam realtime PERIOD = 125ns;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       en, clamp, rst, cds, sh, dyrst;
    logic [3:0] sel, adc;
    real        iph1 = 0.0, iph2 = 0.0, iph3 = 0.0, iph4 = 0.0;
    real        out1, out2, out3, out4;

    bit clock_on = 1'b0;
    bit tracing = 1'b0;
    int index = 0;
    int reset_checks = 0;

    sequencer dut (.*);
    ambientreadout_model model (.*);

    always #(PERIOD / 2) if (clock_on) clk = !clk;

    function automatic string outputs();
        return $sformatf("%b%b%b%b%b %b %b %b", en, clamp, rst, cds, sh, sel, dyrst, adc);
    endfunction

    // One clock step. The outputs are read at the falling edge, and START is
    // then set for the next rising edge.
    task automatic step(input logic start_value);
        @(negedge clk);
        if (tracing) $display("trace %0d %b %s", index, start_value, outputs());
        start = start_value;
        index++;
    endtask

    task automatic idle(input int steps);
        repeat (steps) step(1'b0);
    endtask

    task automatic photocurrents(input real i1, input real i2, input real i3, input real i4);
        iph1 = i1;
        iph2 = i2;
        iph3 = i3;
        iph4 = i4;
        $display("current %0d %.9e %.9e %.9e %.9e", index, i1, i2, i3, i4);
    endtask

    // ADC samples, read just after each strobe has fallen
    always @(negedge adc[0]) if (tracing) #1ns $display("sample %0d 1 %.12e", index, out1);
    always @(negedge adc[1]) if (tracing) #1ns $display("sample %0d 2 %.12e", index, out2);
    always @(negedge adc[2]) if (tracing) #1ns $display("sample %0d 3 %.12e", index, out3);
    always @(negedge adc[3]) if (tracing) #1ns $display("sample %0d 4 %.12e", index, out4);

    task automatic report(input string where, input string phase);
        $display("reset %s %s %s", where, phase, outputs());
        reset_checks++;
    endtask

    // Reset asserted a quarter step after a falling edge, held over two rising
    // edges, and released a quarter step after a falling edge
    task automatic reset_here(input string where);
        #(PERIOD / 4) rst_n = 1'b0;
        #1ns report(where, "held");
        repeat (2) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        #1ns report(where, "released");
        @(negedge clk) report(where, "after1");
        @(negedge clk) report(where, "after2");
    endtask

    initial begin
        // reset before any clock
        #10ns rst_n = 1'b0;
        #10ns report("before_clock", "held");
        #10ns rst_n = 1'b1;
        #10ns report("before_clock", "released");
        clock_on = 1'b1;
        #(2 * PERIOD) report("before_clock", "after1");
        #PERIOD report("before_clock", "after2");

        // Frames of 96 steps. The second gets START at its steps 30 and 95,
        // which it must ignore, and the third starts at the first step after it.
        tracing = 1'b1;
        idle(4);
        photocurrents(5e-9, 50e-9, 100e-9, 130e-9);
        step(1'b1);
        idle(110);
        photocurrents(130e-9, 1.5e-9, 75e-9, 20e-9);
        step(1'b1);
        idle(30);
        step(1'b1);
        idle(64);
        step(1'b1);
        photocurrents(60e-9, 120e-9, 0.0, 87.5e-9);
        step(1'b1);
        idle(110);
        tracing = 1'b0;

        // reset in standby and at every step of a frame
        step(1'b0);
        reset_here("standby");
        for (int n = 0; n < 96; n++) begin
            step(1'b1);
            idle(n + 1);
            reset_here($sformatf("step%0d", n));
        end

        $display("end %0d", reset_checks);
        $finish(0);
    end

endmodule
