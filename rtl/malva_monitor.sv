// MALVA code monitor

module malva_monitor (
    input  logic        clk,
    input  logic        reset,
    input  logic [63:0] gray_words,
    output logic [63:0] codes,
    input  logic [4:0]  address,
    input  logic        write_enable,
    input  logic [23:0] write_data,
    output logic [23:0] read_data
);

    localparam int WORDS = 16;
    localparam int BINS = 16;
    localparam int BIN_BITS = 24;

    localparam logic [4:0] CONTROL_ADDRESS = 5'h00;
    localparam logic [4:0] LENGTH_ADDRESS = 5'h01;
    localparam logic [4:0] STATUS_ADDRESS = 5'h02;

    function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
        logic [3:0] binary;
        binary[3] = gray[3];
        binary[2] = binary[3] ^ gray[2];
        binary[1] = binary[2] ^ gray[1];
        binary[0] = binary[1] ^ gray[0];
        gray_to_binary = binary;
    endfunction

    function automatic logic [2:0] occurrences(input logic [15:0] quarter, input logic [3:0] code);
        logic [2:0] total;
        total = '0;
        for (int word = 0; word < 4; word++) begin
            total = total + {2'd0, quarter[4 * word +: 4] == code};
        end
        occurrences = total;
    endfunction

    function automatic logic [BIN_BITS-1:0] saturating_add(input logic [BIN_BITS-1:0] bin,
                                                           input logic [4:0] increment);
        logic [BIN_BITS:0] sum;
        sum = {1'b0, bin} + {{(BIN_BITS - 4){1'b0}}, increment};
        saturating_add = sum[BIN_BITS] ? {BIN_BITS{1'b1}} : sum[BIN_BITS-1:0];
    endfunction

    // Register port writes
    logic control_write;
    logic start;
    logic clear;
    logic length_write;

    assign control_write = write_enable && address == CONTROL_ADDRESS;
    assign start = control_write && write_data[0];
    assign clear = control_write && write_data[1];
    assign length_write = write_enable && address == LENGTH_ADDRESS;

    // Count window and pipeline flags
    logic [23:0] length;
    logic [23:0] remaining;
    logic        busy;
    logic        done;
    logic        take;
    logic        quarters_ready;
    logic        add;

    always_ff @(posedge clk) begin
        if (reset) begin
            length <= '0;
        end else if (length_write) begin
            length <= write_data;
        end
    end

    always_ff @(posedge clk) begin
        if (reset) begin
            remaining <= '0;
            take <= 1'b0;
        end else begin
            take <= !clear && busy && remaining != '0;
            if (start) begin
                remaining <= length;
            end else if (clear) begin
                remaining <= '0;
            end else if (busy && remaining != '0) begin
                remaining <= remaining - 1'b1;
            end
        end
    end

    // Set done once the last group has reached the histogram
    always_ff @(posedge clk) begin
        if (reset) begin
            busy <= 1'b0;
            done <= 1'b0;
        end else if (start) begin
            busy <= 1'b1;
            done <= 1'b0;
        end else if (clear) begin
            busy <= 1'b0;
            done <= 1'b0;
        end else if (busy && remaining == '0 && !take && !quarters_ready && !add) begin
            busy <= 1'b0;
            done <= 1'b1;
        end
    end

    // Decode and register the codes
    logic [63:0] decoded;

    for (genvar word = 0; word < WORDS; word++) begin : decode
        assign decoded[4 * word +: 4] = gray_to_binary(gray_words[4 * word +: 4]);
    end

    always_ff @(posedge clk) begin
        if (reset) begin
            codes <= '0;
        end else begin
            codes <= decoded;
        end
    end

    // Count each code in the four quarters of the group
    logic [BINS*12-1:0] counts;

    for (genvar bin = 0; bin < BINS; bin++) begin : count
        for (genvar quarter = 0; quarter < 4; quarter++) begin : part
            assign counts[12 * bin + 3 * quarter +: 3] = occurrences(codes[16 * quarter +: 16], bin);
        end
    end

    logic [BINS*12-1:0] quarters;

    always_ff @(posedge clk) begin
        quarters <= counts;
    end

    always_ff @(posedge clk) begin
        if (reset || clear) begin
            quarters_ready <= 1'b0;
        end else begin
            quarters_ready <= take;
        end
    end

    // Sum the quarters
    logic [BINS*5-1:0] increments;

    // Hold the increments at zero between counted groups, so the histogram needs no enable
    always_ff @(posedge clk) begin
        if (reset || clear || !quarters_ready) begin
            increments <= '0;
        end else begin
            for (int bin = 0; bin < BINS; bin++) begin
                increments[5 * bin +: 5] <= {2'd0, quarters[12 * bin +: 3]} + {2'd0, quarters[12 * bin + 3 +: 3]}
                                          + {2'd0, quarters[12 * bin + 6 +: 3]} + {2'd0, quarters[12 * bin + 9 +: 3]};
            end
        end
    end

    always_ff @(posedge clk) begin
        if (reset || clear) begin
            add <= 1'b0;
        end else begin
            add <= quarters_ready;
        end
    end

    // Saturating histogram
    logic [BINS*BIN_BITS-1:0] histogram;

    always_ff @(posedge clk) begin
        if (reset || clear) begin
            histogram <= '0;
        end else begin
            for (int bin = 0; bin < BINS; bin++) begin
                histogram[BIN_BITS * bin +: BIN_BITS] <=
                    saturating_add(histogram[BIN_BITS * bin +: BIN_BITS], increments[5 * bin +: 5]);
            end
        end
    end

    // Registered read
    always_ff @(posedge clk) begin
        if (reset) begin
            read_data <= '0;
        end else begin
            case (address)
                CONTROL_ADDRESS: read_data <= '0;
                LENGTH_ADDRESS: read_data <= length;
                STATUS_ADDRESS: read_data <= {22'd0, busy, done};
                default: read_data <= address[4] ? histogram[BIN_BITS * address[3:0] +: BIN_BITS] : '0;
            endcase
        end
    end

endmodule
