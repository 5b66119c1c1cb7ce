`timescale 1ns / 1ps

module dialrange_cal_reset_tb;

    localparam real CLOCK_NS = 20.0;
    localparam real OSC_NS = 220.0;
    localparam int  DONE_CLOCKS = 2 + 256 + 6 * 1023 + 2;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       osc = 1'bx;
    logic [1:0] range = 2'bxx;
    logic       osc_running = 1'b0;
    logic [3:0] rsel;
    logic [4:0] trim;
    logic       cal;
    logic       done;
    logic       err;

    dialrange_cal dut (
        .clk(clk), .rst_n(rst_n), .osc(osc), .range(range),
        .rsel(rsel), .trim(trim), .cal(cal), .done(done), .err(err)
    );

    // clock and oscillator, both unknown until driven
    initial begin
        #15 clk = 1'b0;
        forever #(CLOCK_NS / 2) clk = ~clk;
    end

    always @(posedge osc_running) begin
        osc = 1'b0;
        while (osc_running) begin
            #(OSC_NS / 2);
            if (osc_running)
                osc = ~osc;
        end
    end

    // unknown output bits from the first reset on
    wire [12:0] outputs = {done, err, cal, rsel, trim};
    logic [12:0] unknown = '0;
    logic watching = 1'b0;

    task automatic sample();
        if (watching)
            for (int index = 0; index < 13; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                    unknown[index] = 1'b1;
    endtask

    always @(outputs) sample();
    always @(negedge clk) sample();

    task automatic reset_with_unknown_inputs();
        rst_n = 1'b0;
        #1 watching = 1'b1;
        sample();
        osc_running = 1'b0;
        #1;
        osc = 1'bx;
        range = 2'bxx;
        repeat (20) @(posedge clk);
        #3;
        osc_running = 1'b1;
        range = 2'd2;
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic wait_done();
        int clocks = 0;
        while (done !== 1'b1 && clocks < DONE_CLOCKS) begin
            @(posedge clk);
            clocks++;
        end
        if (done !== 1'b1)
            $fatal(1, "done not set %0d clocks after reset release", DONE_CLOCKS);
    endtask

    initial begin
        // every input unknown at first, then reset with osc and range still unknown
        #40;
        reset_with_unknown_inputs();
        wait_done();
        for (int host = 0; host < 4; host++) begin
            range = host[1:0];
            repeat (10) @(posedge clk);
        end

        // again from the middle of a search
        reset_with_unknown_inputs();
        repeat (2000) @(posedge clk);
        reset_with_unknown_inputs();
        wait_done();
        repeat (10) @(posedge clk);

        for (int index = 0; index < 13; index++)
            if (unknown[index])
                $display("unknown output bit %0d of {done, err, cal, rsel, trim}", index);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
