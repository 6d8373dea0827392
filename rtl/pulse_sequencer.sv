`timescale 1ns / 1ps

// abort and short are C++ words, which only a Verilator model with this
// module on top would trip over, so the warning is waived for the ports
/* verilator lint_off SYMRSVDWORD */
module pulse_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic [4:0] code,
    input  logic [7:0] cathodic_width,
    input  logic [7:0] interphase_width,
    input  logic [7:0] anodic_width,
    input  logic [7:0] short_width,
    output logic [4:0] bits,
    output logic       cathodic,
    output logic       anodic,
    output logic       short,
    output logic       busy,
    output logic       refused
);
/* verilator lint_on SYMRSVDWORD */

    localparam logic [7:0] SETUP_CYCLES = 8'd4;

    typedef enum logic [2:0] {
        IDLE       = 3'd0,
        SETUP      = 3'd1,
        CATHODIC   = 3'd2,
        INTERPHASE = 3'd3,
        ANODIC     = 3'd4,
        SHORT      = 3'd5
    } phase_t;

    phase_t     state, state_next;
    logic [7:0] count, count_next;
    logic [4:0] code_held;
    logic [7:0] phase_cycles, interphase_cycles, short_cycles, anodic_cycles;
    logic [7:0] anodic_cycles_next;
    logic       accept, refuse, last;

    // start screening
    assign accept = start && state == IDLE
                    && cathodic_width == anodic_width && cathodic_width != 8'd0;
    assign refuse = start && !accept;

    // end of the current phase
    always_comb begin
        case (state)
            SETUP:      last = count == SETUP_CYCLES - 8'd1;
            CATHODIC:   last = count == phase_cycles - 8'd1;
            INTERPHASE: last = count == interphase_cycles - 8'd1;
            ANODIC:     last = count == anodic_cycles - 8'd1;
            SHORT:      last = count == short_cycles - 8'd1;
            default:    last = 1'b0;
        endcase
    end

    // An abort in SETUP returns straight to IDLE: no charge has been delivered
    // and IDLE already shorts the electrode, so no short phase is owed.
    always_comb begin
        state_next         = state;
        count_next         = count + 8'd1;
        anodic_cycles_next = anodic_cycles;

        case (state)
            IDLE: begin
                count_next = 8'd0;
                if (accept) begin
                    state_next         = SETUP;
                    anodic_cycles_next = anodic_width;
                end
            end

            SETUP: begin
                if (abort) begin
                    state_next = IDLE;
                end else if (last) begin
                    state_next = CATHODIC;
                end
            end

            CATHODIC: begin
                if (abort) begin
                    state_next         = ANODIC;
                    anodic_cycles_next = count + 8'd1;
                end else if (last && interphase_cycles != 8'd0) begin
                    state_next = INTERPHASE;
                end else if (last) begin
                    state_next = ANODIC;
                end
            end

            INTERPHASE: begin
                if (abort || last) begin
                    state_next = ANODIC;
                end
            end

            ANODIC: begin
                if (last && short_cycles != 8'd0) begin
                    state_next = SHORT;
                end else if (last) begin
                    state_next = IDLE;
                end
            end

            SHORT: begin
                if (last) begin
                    state_next = IDLE;
                end
            end

            default: state_next = IDLE;
        endcase

        if (state_next != state) begin
            count_next = 8'd0;
        end
    end

    // state and held settings
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= IDLE;
            count             <= 8'd0;
            code_held         <= 5'd0;
            phase_cycles      <= 8'd0;
            interphase_cycles <= 8'd0;
            short_cycles      <= 8'd0;
            anodic_cycles     <= 8'd0;
        end else begin
            state         <= state_next;
            count         <= count_next;
            anodic_cycles <= anodic_cycles_next;
            if (accept) begin
                code_held         <= code;
                phase_cycles      <= cathodic_width;
                interphase_cycles <= interphase_width;
                short_cycles      <= short_width;
            end
        end
    end

    // Outputs are flops loaded from the next state, so they change on the
    // clock edge together with the state and never glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bits     <= 5'd0;
            cathodic <= 1'b0;
            anodic   <= 1'b0;
            short    <= 1'b1;
            busy     <= 1'b0;
            refused  <= 1'b0;
        end else begin
            case (state_next)
                SETUP, CATHODIC, INTERPHASE, ANODIC:
                    bits <= accept ? code : code_held;
                default:
                    bits <= 5'd0;
            endcase
            cathodic <= state_next == CATHODIC;
            anodic   <= state_next == ANODIC;
            short    <= state_next == IDLE || state_next == SHORT;
            busy     <= state_next != IDLE;
            refused  <= refuse;
        end
    end

endmodule
