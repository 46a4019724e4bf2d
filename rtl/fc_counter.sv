module fc_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        osc_in,
    output logic [10:0] code,
    output logic        done
);

    localparam int SettleEdges = 5;
    localparam int Periods = 8;
    localparam int TimeoutCycles = 4096;
    localparam logic [10:0] CodeMax = 11'h7ff;

    typedef enum logic [1:0] {
        Idle,
        Settle,
        Measure
    } state_t;

    state_t      state;
    logic        osc_meta;
    logic        osc_sync;
    logic        osc_last;
    logic        start_last;
    logic [3:0]  edges;
    logic [10:0] cycles;
    logic [11:0] watchdog;

    logic osc_rise;
    logic start_rise;
    logic timeout;
    logic [10:0] cycles_next;

    always_comb begin
        osc_rise = osc_sync & ~osc_last;
        start_rise = start & ~start_last;
        timeout = watchdog == 12'(TimeoutCycles - 1);
        cycles_next = (cycles == CodeMax) ? CodeMax : cycles + 11'd1;
    end

    // synchroniser and edge detect
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_meta <= 1'b0;
            osc_sync <= 1'b0;
            osc_last <= 1'b0;
        end else begin
            osc_meta <= osc_in;
            osc_sync <= osc_meta;
            osc_last <= osc_sync;
        end
    end

    // a start that is already high when reset ends is not taken as a new request
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_last <= 1'b1;
        else
            start_last <= start;
    end

    // measurement sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= Idle;
            edges <= '0;
            cycles <= '0;
            watchdog <= '0;
            code <= '0;
            done <= 1'b0;
        end else begin
            case (state)
                Idle: begin
                    if (start_rise) begin
                        state <= Settle;
                        edges <= '0;
                        watchdog <= '0;
                        done <= 1'b0;
                    end
                end

                Settle: begin
                    watchdog <= watchdog + 12'd1;
                    if (osc_rise) begin
                        if (edges == 4'(SettleEdges)) begin
                            state <= Measure;
                            edges <= '0;
                            cycles <= '0;
                        end else begin
                            edges <= edges + 4'd1;
                        end
                    end
                    if (timeout) begin
                        state <= Idle;
                        code <= CodeMax;
                        done <= 1'b1;
                    end
                end

                Measure: begin
                    watchdog <= watchdog + 12'd1;
                    cycles <= cycles_next;
                    if (osc_rise)
                        edges <= edges + 4'd1;
                    if (osc_rise && edges == 4'(Periods - 1)) begin
                        state <= Idle;
                        code <= cycles_next;
                        done <= 1'b1;
                    end else if (timeout) begin
                        state <= Idle;
                        code <= CodeMax;
                        done <= 1'b1;
                    end
                end

                default: state <= Idle;
            endcase
        end
    end

endmodule
