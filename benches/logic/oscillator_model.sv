`timescale 1ns / 1ps

module oscillator_model (
    input  logic [4:0] code,
    output logic       osc
);

    // periods in ps, one a trim code
    real period_ps [0:31];

    // a positive fixed period overrides the table, and a stopped model holds its level
    real  fixed_ps = 0.0;
    logic running = 1'b0;
    logic level = 1'b0;

    real half_ns;

    initial osc = 1'b0;

    // The period is read again at every half cycle, so a new code takes effect at the next edge.
    // An unknown code holds the output until reset gives it a value.
    always begin
        if (!running) begin
            osc = level;
            @(running or level);
        end else if (^code === 1'bx) begin
            @(code);
        end else begin
            half_ns = (fixed_ps > 0.0 ? fixed_ps : period_ps[code]) / 2000.0;
            if (half_ns <= 0.0)
                $fatal(1, "no positive period at code %0d", code);
            #(half_ns);
            if (running)
                osc = ~osc;
        end
    end

endmodule
