`timescale 1ns / 1ps

module cal_time_tb;

    localparam real CLOCK_NS = 20.0;
    localparam real RELEASE_NS = 10000.0;
    localparam int  DONE_CLOCKS = 10000;
    localparam int  SHORTEST_PS = 1000;
    localparam int  LONGEST_PS = 100000000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] range = 2'd2;
    logic [3:0] rsel;
    logic [4:0] trim;
    logic       cal;
    logic       done;
    logic       err;
    wire        osc;

    always #(CLOCK_NS / 2) clk = ~clk;

    dialrange_cal dut (
        .clk(clk), .rst_n(rst_n), .osc(osc), .range(range),
        .rsel(rsel), .trim(trim), .cal(cal), .done(done), .err(err)
    );

    oscillator_model model (.code(trim), .osc(osc));

    // a line holding one decimal integer and nothing else but blanks
    function automatic logic is_decimal(input string line);
        int digits = 0;
        int index = 0;
        while (index < line.len() && (line[index] == " " || line[index] == "\t"))
            index++;
        while (index < line.len() && line[index] >= "0" && line[index] <= "9") begin
            digits++;
            index++;
        end
        while (index < line.len() && (line[index] == " " || line[index] == "\t" || line[index] == "\r"
                                      || line[index] == "\n"))
            index++;
        return digits > 0 && digits <= 9 && index == line.len();
    endfunction

    function automatic logic is_blank(input string line);
        for (int index = 0; index < line.len(); index++)
            if (line[index] != " " && line[index] != "\t" && line[index] != "\r" && line[index] != "\n")
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic read_periods();
        string name;
        string line;
        int file;
        int count = 0;
        int number = 0;
        int period;

        if (!$value$plusargs("periods=%s", name))
            $fatal(1, "no +periods=FILE given");
        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", name);
        while ($fgets(line, file)) begin
            number++;
            if (is_blank(line))
                continue;
            if (!is_decimal(line) || $sscanf(line, "%d", period) != 1)
                $fatal(1, "%s:%0d: not one decimal integer: %s", name, number, line);
            if (period < SHORTEST_PS || period > LONGEST_PS)
                $fatal(1, "%s:%0d: period %0d ps outside %0d to %0d ps", name, number, period, SHORTEST_PS, LONGEST_PS);
            if (count == 32)
                $fatal(1, "%s: more than 32 periods", name);
            model.period_ps[count] = period;
            count++;
        end
        $fclose(file);
        if (count != 32)
            $fatal(1, "%s: %0d periods where 32 were expected", name, count);
    endtask

    realtime done_at;
    always @(posedge done) done_at = $realtime;

    // supply ramp from t = 0, reset released at 10 us
    initial begin
        int clocks;
        clocks = 0;
        read_periods();
        model.running = 1'b1;
        #1 rst_n = 1'b0;
        #(RELEASE_NS - 1.0) rst_n = 1'b1;
        while (done !== 1'b1 && clocks < DONE_CLOCKS) begin
            @(posedge clk);
            clocks++;
        end
        if (done !== 1'b1)
            $fatal(1, "done not set %0d clocks after reset release", DONE_CLOCKS);
        $display("done_us = %.3f", done_at / 1000.0);
        $display("code = %0d", trim);
        $display("err = %0d", err);
        $finish(0);
    end

endmodule
