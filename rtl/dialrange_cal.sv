`timescale 1ns / 1ps

module dialrange_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       osc,
    input  logic [1:0] range,
    output logic [3:0] rsel,
    output logic [4:0] trim,
    output logic       cal,
    output logic       done,
    output logic       err
);

    localparam logic [9:0] COMPARE = 10'd352;
    localparam logic [9:0] TIMEOUT = 10'd1023;
    localparam logic [9:0] WAIT_TICKS = 10'd256;
    localparam logic [5:0] SKIPPED = 6'd2;
    localparam logic [5:0] COUNTED = 6'd32;
    localparam logic [4:0] TOP_CODE = 5'd31;

    typedef enum logic [1:0] {WAIT, STEP, FINISH, IDLE} state_t;

    state_t     state;
    logic       gclk;
    logic       local_rst_n;
    logic [1:0] reset_sync;
    logic [2:0] osc_sync;
    logic [9:0] timer;
    logic [9:0] window;
    logic [5:0] edges;
    logic [4:0] mask;
    logic [4:0] code;
    logic [9:0] kept_ticks;
    logic [9:0] previous_ticks;
    logic [9:0] rejected_ticks;
    logic       kept_ok;
    logic       previous_ok;

    // reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign local_rst_n = reset_sync[1];

    // clock gate
    // The synchroniser sits behind the gate as well, so nothing in the block toggles once done.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (.GCLK(gclk), .GATE(~done), .CLK(clk));

    // oscillator synchroniser and edge
    always_ff @(posedge gclk or negedge local_rst_n)
        if (!local_rst_n)
            osc_sync <= 3'b000;
        else
            osc_sync <= {osc_sync[1:0], osc};

    wire osc_rise = osc_sync[1] & ~osc_sync[2];

    // step end
    wire closing = state == STEP && osc_rise && edges == SKIPPED + COUNTED;
    wire expired = state == STEP && timer == TIMEOUT && !closing;
    wire slow = expired || window >= COMPARE;
    wire [4:0] base = slow ? code : code & ~mask;

    // final choice
    function automatic logic [10:0] distance(input logic [9:0] a, input logic [9:0] b);
        return a > b ? {1'b0, a - b} : {1'b0, b - a};
    endfunction

    wire step_up = code != TOP_CODE && kept_ok
                   && distance(rejected_ticks, COMPARE) < distance(kept_ticks, COMPARE);
    wire below_bottom = code == 5'd0 && !step_up && kept_ok && kept_ticks < COMPARE
                        && {distance(kept_ticks, COMPARE), 1'b0} > {1'b0, distance(rejected_ticks, kept_ticks)};
    wire above_top = code == TOP_CODE && kept_ok && previous_ok && kept_ticks > COMPARE
                     && {distance(kept_ticks, COMPARE), 1'b0} > {1'b0, distance(previous_ticks, kept_ticks)};

    // search
    always_ff @(posedge gclk or negedge local_rst_n)
        if (!local_rst_n) begin
            state <= WAIT;
            timer <= 10'd0;
            window <= 10'd0;
            edges <= 6'd0;
            mask <= 5'b10000;
            code <= 5'd16;
            kept_ticks <= 10'd0;
            previous_ticks <= 10'd0;
            rejected_ticks <= 10'd0;
            kept_ok <= 1'b0;
            previous_ok <= 1'b0;
            done <= 1'b0;
            err <= 1'b0;
        end else begin
            timer <= timer + 10'd1;
            window <= window + 10'd1;

            if (state == STEP && osc_rise) begin
                edges <= edges + 6'd1;
                if (edges == SKIPPED)
                    window <= 10'd1;
            end

            case (state)
                WAIT:
                    if (timer == WAIT_TICKS - 10'd1) begin
                        state <= STEP;
                        timer <= 10'd1;
                        edges <= 6'd0;
                    end

                STEP:
                    if (closing || expired) begin
                        err <= err | expired;
                        timer <= 10'd1;
                        edges <= 6'd0;

                        if (mask == 5'd0) begin
                            // code 0 once more
                            kept_ticks <= window;
                            kept_ok <= !expired;
                            state <= FINISH;
                        end else begin
                            if (slow) begin
                                previous_ticks <= kept_ticks;
                                previous_ok <= kept_ok;
                                kept_ticks <= window;
                                kept_ok <= !expired;
                            end else
                                rejected_ticks <= window;

                            mask <= mask >> 1;
                            if (!mask[0])
                                code <= base | (mask >> 1);
                            else begin
                                code <= base;
                                if (base != 5'd0)
                                    state <= FINISH;
                            end
                        end
                    end

                FINISH: begin
                    code <= code + {4'd0, step_up};
                    err <= err | below_bottom | above_top;
                    done <= 1'b1;
                    state <= IDLE;
                end

                default: ;
            endcase
        end

    // outputs
    assign trim = code;
    assign cal = ~done;
    assign rsel = done ? 4'b0001 << range : 4'b0100;

endmodule
