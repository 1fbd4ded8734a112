// Successive-approximation control of a 10-bit ADC. A pulse on start clears the result and
// sets the bit pointer to the MSB; on each clock the trial bit is kept when comp is 1 and the
// pointer moves one bit down, so a conversion takes ten clocks after start. done is set with
// the LSB decision and cleared by the next start. Every output leaves through iso_and_x1, and
// the always-on controls are spread by aon_buf_x2.
module sar_ctrl (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    input  wire       comp,
    output wire [9:0] dac,
    output wire [9:0] code,
    output wire       done,
    input  wire       sleep,
    input  wire       iso,
    input  wire       ret_n
);

    reg  [9:0] result;
    reg  [9:0] pointer;
    reg        busy;
    reg        done_flag;

    // conversion
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            result    <= 10'd0;
            pointer   <= 10'd0;
            busy      <= 1'b0;
            done_flag <= 1'b0;
        end else if (start && !busy) begin
            result    <= 10'd0;
            pointer   <= 10'b10_0000_0000;
            busy      <= 1'b1;
            done_flag <= 1'b0;
        end else if (busy) begin
            if (comp)
                result <= result | pointer;
            pointer <= pointer >> 1;
            if (pointer[0]) begin
                busy      <= 1'b0;
                done_flag <= 1'b1;
            end
        end
    end

    wire [9:0] trial = result | pointer;

    // always-on controls
    wire sleep_aon;
    wire iso_aon;
    wire ret_n_aon;

    (* keep *) aon_buf_x2 u_sleep_buf (.A(sleep), .X(sleep_aon));
    (* keep *) aon_buf_x2 u_iso_buf   (.A(iso),   .X(iso_aon));
    (* keep *) aon_buf_x2 u_ret_n_buf (.A(ret_n), .X(ret_n_aon));

    // isolated outputs
    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 10; bit_index = bit_index + 1) begin : gen_iso
            (* keep *) iso_and_x1 u_dac  (.A(trial[bit_index]),  .ISO(iso_aon), .Y(dac[bit_index]));
            (* keep *) iso_and_x1 u_code (.A(result[bit_index]), .ISO(iso_aon), .Y(code[bit_index]));
        end
    endgenerate

    (* keep *) iso_and_x1 u_done (.A(done_flag), .ISO(iso_aon), .Y(done));

endmodule
