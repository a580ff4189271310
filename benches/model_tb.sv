// Model bench: the real-number model driven by the sequencer for one frame,
// with +iph1=CURRENT (A) on channel 1 and the other channels dark.

`timescale 1ns/1ps

module model_tb;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       en, clamp, rst, cds, sh, dyrst;
    logic [3:0] sel, adc;
    real        iph1, out1, out2, out3, out4;

    sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .en(en), .clamp(clamp), .rst(rst), .cds(cds), .sh(sh),
        .sel(sel), .dyrst(dyrst), .adc(adc)
    );

    ambientreadout_model model (
        .iph1(iph1), .iph2(0.0), .iph3(0.0), .iph4(0.0),
        .en(en), .clamp(clamp), .rst(rst), .cds(cds), .sh(sh), .sel(sel), .dyrst(dyrst), .adc(adc),
        .out1(out1), .out2(out2), .out3(out3), .out4(out4)
    );

    // 8 MHz clock
    always #62.5 clk = !clk;

    initial begin
        if (!$value$plusargs("iph1=%f", iph1))
            $fatal(1, "no +iph1= photocurrent given");

        // reset, then one START pulse
        #312.5 rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        // channel 1 is read in the first slot
        @(negedge adc[0]);
        #1 $display("model_out1_v = %.9g", out1);
        $finish;
    end

    // a frame is 96 clock periods
    initial begin
        #20000 $fatal(1, "channel 1 was never read");
    end

endmodule
