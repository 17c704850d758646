`timescale 1ns/1ps

module umbrid_counter (
    input  logic clk,
    input  logic rst_n,
    input  logic det,
    input  logic ready,
    output logic pwm_en
);

    logic       det_sync;
    logic       ready_sync;
    logic [2:0] count;

    // sampled on the falling edge to give the detector half a period more before the deadline
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            det_sync   <= 1'b0;
            ready_sync <= 1'b0;
        end else begin
            det_sync   <= det;
            ready_sync <= ready;
        end
    end

    // debounce, held clear until the output is up
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count  <= 3'd0;
            pwm_en <= 1'b0;
        end else if (!ready_sync) begin
            count  <= 3'd0;
            pwm_en <= 1'b0;
        end else if (det_sync == pwm_en) begin
            count <= 3'd0;
        end else if (count == 3'd6) begin
            count  <= 3'd0;
            pwm_en <= ~pwm_en;
        end else begin
            count <= count + 3'd1;
        end
    end

endmodule
