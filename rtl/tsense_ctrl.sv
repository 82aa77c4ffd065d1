`timescale 1ns / 1ps

module tsense_ctrl (
    input  logic        clkg,
    input  logic        pd,
    input  logic [3:0]  osr,
    input  logic        b,
    output logic        run,
    output logic        rst_int,
    output logic        chop,
    output logic [13:0] count,
    output logic        done
);

    localparam int SETTLE_CYCLES = 128;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        CONVERT,
        HOLD
    } state_t;

    // power-down synchroniser
    // pd sets both stages at once; the release reaches the rest of the logic two clkg edges later.
    logic [1:0] pd_sync;
    logic       reset;

    always_ff @(posedge clkg or posedge pd) begin
        if (pd) pd_sync <= 2'b11;
        else    pd_sync <= {pd_sync[0], 1'b0};
    end

    assign reset = pd_sync[1];

    // conversion length
    logic [3:0]  osr_clamped;
    logic [3:0]  osr_held;
    logic [13:0] length;

    always_comb begin
        if (osr < 4'd6)       osr_clamped = 4'd6;
        else if (osr > 4'd13) osr_clamped = 4'd13;
        else                  osr_clamped = osr;
    end

    assign length = 14'd1 << osr_held;

    // sequence
    state_t      state;
    logic [13:0] cycles;
    logic [13:0] next_cycles;

    assign next_cycles = cycles + 14'd1;

    always_ff @(posedge clkg or posedge reset) begin
        if (reset) begin
            state    <= IDLE;
            osr_held <= 4'd6;
            cycles   <= '0;
            run      <= 1'b0;
            rst_int  <= 1'b1;
            chop     <= 1'b0;
            count    <= '0;
            done     <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state    <= SETTLE;
                    osr_held <= osr_clamped;
                    cycles   <= '0;
                    run      <= 1'b1;
                end

                SETTLE: begin
                    cycles <= next_cycles;
                    if (next_cycles == 14'(SETTLE_CYCLES)) begin
                        state   <= CONVERT;
                        cycles  <= '0;
                        rst_int <= 1'b0;
                    end
                end

                CONVERT: begin
                    cycles <= next_cycles;
                    count  <= count + 14'(b);
                    if (next_cycles == length >> 1) chop <= 1'b1;
                    if (next_cycles == length) begin
                        state <= HOLD;
                        run   <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                HOLD: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
