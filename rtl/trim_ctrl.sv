// With tm held high, each of the four sense-amplifier groups takes its trim sign from the latch polarity (sa_pol)
// of one trial at magnitude 0 and sign 0, then sets and keeps each magnitude bit from MSB to LSB while the
// polarity stays that of the sign trial. A trial takes two clock cycles because trim reaches the sense amplifiers
// unregistered, so its code goes out at the edge that begins the trial and has a whole cycle to settle, the
// test-mode read registered at the next edge uses it, and that read's dout (valid within the 6 ns access time) is
// sampled at the edge after. After five trials, ten cycles from the start edge, tm falls and done rises with the
// codes held on trim, and fail is set for each group whose trial at magnitude 15 kept its polarity. Outside a
// search, trim follows fuse.
`timescale 1ns / 1ps

module trim_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  sa_pol,
    input  logic [19:0] fuse,
    output logic        tm,
    output logic [19:0] trim,
    output logic        done,
    output logic [3:0]  fail
);

    localparam int GROUPS = 4;
    localparam int BITS = 4;
    localparam logic [2:0] SIGN_TRIAL = 3'd4;

    logic             busy;
    logic             settle;
    logic [2:0]       step;
    logic [3:0]       sign;
    logic [15:0]      magnitude;
    logic [15:0]      kept;
    logic [15:0]      next_bit;
    logic [3:0]       at_limit;

    // magnitude with the bit on trial dropped where the polarity changed
    always_comb begin
        for (int g = 0; g < GROUPS; g++) begin
            for (int b = 0; b < BITS; b++) begin
                kept[BITS * g + b] = magnitude[BITS * g + b]
                                     & ~((step == 3'(b)) & (sa_pol[g] ^ sign[g]));
            end
            at_limit[g] = (magnitude[BITS * g +: BITS] == 4'hf) & ~(sa_pol[g] ^ sign[g]);
        end
    end

    // bit to try next in every group
    always_comb begin
        next_bit = '0;
        for (int g = 0; g < GROUPS; g++) begin
            for (int b = 0; b < BITS; b++) begin
                next_bit[BITS * g + b] = (step == SIGN_TRIAL) ? (b == BITS - 1) : (step == 3'(b + 1));
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            settle <= 1'b0;
            step <= SIGN_TRIAL;
            sign <= '0;
            magnitude <= '0;
            done <= 1'b0;
            fail <= '0;
        end else if (start) begin
            busy <= 1'b1;
            settle <= 1'b1;
            step <= SIGN_TRIAL;
            sign <= '0;
            magnitude <= '0;
            done <= 1'b0;
            fail <= '0;
        end else if (busy) begin
            settle <= ~settle;

            // decide on the read that the last cycle registered
            if (!settle) begin
                if (step == SIGN_TRIAL) begin
                    sign <= sa_pol;
                    magnitude <= next_bit;
                    step <= 3'(BITS - 1);
                end else begin
                    magnitude <= kept | next_bit;
                    step <= step - 3'd1;
                end

                if (step == 3'd0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    fail <= at_limit;
                end
            end
        end
    end

    assign tm = busy;

    always_comb begin
        for (int g = 0; g < GROUPS; g++) begin
            trim[5 * g +: 5] = (busy | done) ? {sign[g], magnitude[BITS * g +: BITS]} : fuse[5 * g +: 5];
        end
    end

endmodule
