module testctl (
    input  logic clk,
    input  logic rst_n,
    input  logic tm0,
    input  logic tm1,
    input  logic en,
    output logic sel_v1,
    output logic sel_out,
    output logic sel_vcm,
    output logic buf_en
);

    localparam logic [1:0] NORMAL    = 2'b00;
    localparam logic [1:0] OBSERVE_1 = 2'b01;
    localparam logic [1:0] OBSERVE_2 = 2'b10;
    localparam logic [1:0] CALIBRATE = 2'b11;

    typedef enum logic [1:0] {IDLE, OPENED, SETTLE, CLOSED} step_t;

    logic [1:0] pins_meta, pins_sync, pins_last, pins_prior;
    logic [1:0] mode;
    logic [2:0] count;
    step_t      step;
    logic       code_stable;
    logic       reset_n;

    // power-down holds the controller in reset, as rst_n does
    assign reset_n = rst_n & en;

    // pin synchroniser and stability history
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pins_meta  <= NORMAL;
            pins_sync  <= NORMAL;
            pins_last  <= NORMAL;
            pins_prior <= NORMAL;
        end else begin
            pins_meta  <= {tm1, tm0};
            pins_sync  <= pins_meta;
            pins_last  <= pins_sync;
            pins_prior <= pins_last;
        end
    end

    // a code counts only once three samples agree, so a pin skew of up to two cycles never selects a mode
    assign code_stable = (pins_sync == pins_last) && (pins_last == pins_prior);

    // break-before-make sequencer
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mode    <= NORMAL;
            step    <= IDLE;
            count   <= '0;
            sel_v1  <= 1'b0;
            sel_out <= 1'b0;
            sel_vcm <= 1'b0;
            buf_en  <= 1'b0;
        end else if (code_stable && pins_last != mode) begin
            mode    <= pins_last;
            step    <= OPENED;
            count   <= '0;
            sel_v1  <= 1'b0;
            sel_out <= 1'b0;
            sel_vcm <= 1'b0;
        end else begin
            case (step)
                OPENED: begin
                    if (mode == NORMAL) begin
                        buf_en <= 1'b0;
                        step   <= IDLE;
                    end else begin
                        buf_en <= 1'b1;
                        count  <= '0;
                        step   <= SETTLE;
                    end
                end
                SETTLE: begin
                    if (count == 3'd7) begin
                        sel_v1  <= (mode == OBSERVE_1);
                        sel_out <= (mode == OBSERVE_2);
                        sel_vcm <= (mode == CALIBRATE);
                        step    <= CLOSED;
                    end else begin
                        count <= count + 3'd1;
                    end
                end
                default: ;
            endcase
        end
    end

endmodule
