module sequencer (
    input  logic        clk,
    input  logic        reset,
    input  logic        dout,
    output logic [15:0] row,
    output logic [3:0]  col,
    output logic        rd_en,
    output logic        done,
    output logic [63:0] word
);

    logic [5:0]  count;
    logic [63:0] bits;

    // bit counter and output register
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            count <= '0;
            bits  <= '0;
            done  <= 1'b0;
        end else if (!done) begin
            bits[count] <= dout;
            count       <= count + 6'd1;
            done        <= (count == 6'd63);
        end
    end

    // rd_en from reset and the done flop only, to keep it glitch-free
    assign rd_en = ~reset & ~done;

    // column-fast decode; no row is selected outside the load, so every wordline stays high
    assign row = rd_en ? 16'd1 << count[5:2] : 16'd0;
    assign col = 4'd1 << count[1:0];

    // trims see the untrimmed zero word until the last bit is in
    assign word = done ? bits : 64'd0;

endmodule
