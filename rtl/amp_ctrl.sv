module amp_ctrl (
    input  logic       clk,
    input  logic       en,
    // reg is a keyword, so the port is the escaped name \reg and keeps the pin name reg
    input  logic       \reg ,
    input  logic       hi,
    input  logic [2:0] band,
    input  logic       dec,
    output logic [2:0] code,
    output logic [1:0] sel,
    output logic       ready
);

    localparam logic [1:0] SEL_ALIVE = 2'd0;
    localparam logic [1:0] SEL_LOW = 2'd1;
    localparam logic [1:0] SEL_HIGH = 2'd2;

    typedef enum logic [2:0] {
        CHECK,
        TRIAL1_WAIT,
        TRIAL1_READ,
        TRIAL2_WAIT,
        TRIAL2_READ,
        FINAL_READ,
        HOLD
    } state_t;

    // synchronisers
    logic [1:0] en_sync;
    logic [1:0] reg_sync;
    logic [1:0] hi_sync;
    logic [1:0][2:0] band_sync;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_sync <= '0;
            reg_sync <= '0;
            hi_sync <= '0;
            band_sync <= '0;
        end else begin
            en_sync <= {en_sync[0], 1'b1};
            reg_sync <= {reg_sync[0], \reg };
            hi_sync <= {hi_sync[0], hi};
            band_sync <= {band_sync[0], band};
        end
    end

    logic running;
    logic hi_now;
    logic [2:0] band_now;

    assign running = en_sync[1] & reg_sync[1];
    assign hi_now = hi_sync[1];
    assign band_now = band_sync[1];

    // search
    // The code is stored inverted, so that flops that reset to 0 give code 7 at once
    // with en low. The kit's only flop with a set is the scan flop sg13g2_sdfbbp_1.
    // The state keeps its three-bit encoding, because one-hot recoding cost 14 cells.
    (* fsm_encoding = "none" *)
    state_t state;
    logic [2:0] code_inverted;
    logic hi_searched;
    logic [2:0] band_searched;
    logic ready_q;

    logic restart;
    assign restart = !running || hi_now != hi_searched || band_now != band_searched;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state <= CHECK;
            code_inverted <= '0;
            hi_searched <= 1'b0;
            band_searched <= '0;
            ready_q <= 1'b0;
        end else if (state == CHECK) begin
            // alive: first trial at the window's base plus one (code 3 or 5)
            if (running && dec) begin
                state <= TRIAL1_WAIT;
                code_inverted <= hi_now ? 3'd2 : 3'd4;
                hi_searched <= hi_now;
                band_searched <= band_now;
            end
        end else if (restart) begin
            state <= CHECK;
            code_inverted <= '0;
            ready_q <= 1'b0;
        end else begin
            // Each code change skips the compare made half a period later, which sees the
            // swing still moving, and reads the one a period after that.
            case (state)
                TRIAL1_WAIT: state <= TRIAL1_READ;
                TRIAL1_READ: begin
                    // a pass steps the code down, a fail up
                    state <= TRIAL2_WAIT;
                    code_inverted <= dec ? code_inverted + 3'd1 : code_inverted - 3'd1;
                end
                TRIAL2_WAIT: state <= TRIAL2_READ;
                TRIAL2_READ: begin
                    if (dec) begin
                        state <= HOLD;
                        ready_q <= 1'b1;
                    end else begin
                        state <= FINAL_READ;
                        code_inverted <= code_inverted - 3'd1;
                    end
                end
                // The final step reads the alive compare made half a period after its code
                // change, so that one false pass at code 7 can't raise ready on a dead tank.
                FINAL_READ: begin
                    if (dec) begin
                        state <= HOLD;
                        ready_q <= 1'b1;
                    end else begin
                        state <= CHECK;
                        code_inverted <= '0;
                    end
                end
                default: state <= HOLD;
            endcase
        end
    end

    // outputs
    assign code = ~code_inverted;
    assign sel = state == CHECK || state == FINAL_READ ? SEL_ALIVE : (hi_searched ? SEL_HIGH : SEL_LOW);
    assign ready = ready_q & en & \reg & (hi == hi_searched) & (band == band_searched);

endmodule
