// MALVA monitor testbench
`timescale 1ps/1fs

module monitor_tb;

    localparam int WORDS = 16;
    localparam int BINS = 16;
    localparam int BIN_BITS = 24;
    localparam logic [BIN_BITS-1:0] BIN_FULL = '1;
    localparam int SHOWN_FAILURES = 20;

    localparam logic [4:0] CONTROL = 5'h00;
    localparam logic [4:0] LENGTH = 5'h01;
    localparam logic [4:0] STATUS = 5'h02;
    localparam logic [4:0] FIRST_BIN = 5'h10;
    localparam logic [23:0] START = 24'h1;
    localparam logic [23:0] CLEAR = 24'h2;

    // Timing in ps
    localparam real SAMPLE_PERIOD = 200.0;
    localparam real CLOCK_PERIOD = WORDS * SAMPLE_PERIOD;
    localparam real SOURCE_STEP = 5.0;
    localparam real CHECK_DELAY = 100.0;

    // Stimulus, EMF in volts behind 2 x 50 ohm
    localparam real SINE_EMF = 0.36;
    localparam real SINE_FREQUENCY = 31.0 / 64.0 / (SAMPLE_PERIOD * 1.0e-12);
    localparam real SINE_PHASE = 0.3;
    localparam real RAMP_FROM = -0.44;
    localparam real RAMP_TO = 0.44;
    localparam int SINE_GROUPS = 64;
    localparam int RAMP_GROUPS = 256;
    localparam int SINE_SOURCE_GROUPS = 200;
    localparam int RAMP_SOURCE_GROUPS = RAMP_GROUPS + 12;
    localparam int SKIPPED_WORDS = 2 * WORDS;
    localparam real TIME_LIMIT = 4.0e6;

    localparam int SINE = 0;
    localparam int RAMP = 1;
    localparam int HOLD = 2;

    int failures = 0;
    int shown = 0;

    // Clocks
    logic sample_clock = 1'b0;
    logic clk = 1'b0;

    always #(SAMPLE_PERIOD / 2.0) sample_clock = ~sample_clock;
    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // Converter model
    real emf = 0.0;
    logic [3:0] gray;
    int stimulus = SINE;

    malva_model converter (
        .clk(sample_clock),
        .emf(emf),
        .gray(gray)
    );

    initial begin : source
        real start;
        real duration;

        while ($realtime < SINE_SOURCE_GROUPS * CLOCK_PERIOD) begin
            emf = SINE_EMF * $sin(2.0 * 3.14159265358979 * SINE_FREQUENCY * $realtime * 1.0e-12 + SINE_PHASE);
            #(SOURCE_STEP);
        end

        stimulus = RAMP;
        start = $realtime;
        duration = RAMP_SOURCE_GROUPS * CLOCK_PERIOD;
        while ($realtime < start + duration) begin
            emf = RAMP_FROM + (RAMP_TO - RAMP_FROM) * ($realtime - start) / duration;
            #(SOURCE_STEP);
        end

        stimulus = HOLD;
        emf = RAMP_TO;
    end

    // Deserializer, word 0 the earliest sample
    logic [63:0] group_queue [$];
    int tag_queue [$];
    logic [63:0] collected;
    int collected_words = 0;
    int seen_words = 0;
    int collected_tag;

    always @(negedge sample_clock) begin
        seen_words++;
        if (seen_words > SKIPPED_WORDS) begin
            if ($isunknown(gray)) begin
                $display("monitor_tb: the model put out an unknown Gray word at %0t", $realtime);
                $fatal(1, "monitor_tb: cannot run without the model's codes");
            end
            if (collected_words == 0) collected_tag = stimulus;
            collected[4 * collected_words +: 4] = gray;
            collected_words++;
            if (collected_words == WORDS) begin
                group_queue.push_back(collected);
                tag_queue.push_back(collected_tag);
                collected_words = 0;
            end
        end
    end

    // Expected code of each Gray word, from the thermometer code
    logic [3:0] code_of_gray [16];
    logic [15:0] gray_taken = '0;

    initial begin : gray_table
        logic [15:1] thermometer;
        logic [3:0] word;
        for (int code = 0; code < 16; code++) begin
            for (int k = 1; k <= 15; k++) thermometer[k] = k <= code;
            word[3] = thermometer[8];
            word[2] = thermometer[4] ^ thermometer[12];
            word[1] = thermometer[2] ^ thermometer[6] ^ thermometer[10] ^ thermometer[14];
            word[0] = thermometer[1] ^ thermometer[3] ^ thermometer[5] ^ thermometer[7]
                    ^ thermometer[9] ^ thermometer[11] ^ thermometer[13] ^ thermometer[15];
            if (gray_taken[word]) $fatal(1, "monitor_tb: two codes share Gray word %b", word);
            gray_taken[word] = 1'b1;
            code_of_gray[word] = code[3:0];
        end
    end

    function automatic logic [63:0] group_of_codes(input logic [63:0] codes_in);
        logic [63:0] group;
        for (int word = 0; word < WORDS; word++) begin
            for (int value = 0; value < 16; value++) begin
                if (code_of_gray[value] == codes_in[4 * word +: 4]) group[4 * word +: 4] = value[3:0];
            end
        end
        return group;
    endfunction

    // Monitor
    logic reset;
    logic [63:0] gray_words;
    logic [63:0] codes;
    logic [4:0] address;
    logic write_enable;
    logic [23:0] write_data;
    logic [23:0] read_data;

    malva_monitor monitor (
        .clk(clk),
        .reset(reset),
        .gray_words(gray_words),
        .codes(codes),
        .address(address),
        .write_enable(write_enable),
        .write_data(write_data),
        .read_data(read_data)
    );

    task automatic fail(input string message);
        failures++;
        if (shown < SHOWN_FAILURES) $display("monitor_tb: FAIL at %0t: %s", $realtime, message);
        shown++;
    endtask

    // Reference histogram, kept by the testbench's own rules
    logic [BIN_BITS-1:0] reference [BINS];
    int reference_length = 0;
    int reference_remaining = 0;

    task automatic reference_add(input logic [63:0] group);
        for (int word = 0; word < WORDS; word++) begin
            int code;
            code = code_of_gray[group[4 * word +: 4]];
            if (reference[code] != BIN_FULL) reference[code] = reference[code] + 1;
        end
    endtask

    // Unknown output bits after the first reset edge
    logic [63:0] unknown_codes = '0;
    logic [23:0] unknown_read = '0;
    bit watching = 1'b0;

    function automatic int ones(input logic [63:0] value);
        int total = 0;
        for (int bit_index = 0; bit_index < 64; bit_index++) total += value[bit_index] === 1'b1;
        return total;
    endfunction

    // One monitor clock: present a group and a port access, then check the codes
    bit use_override = 1'b0;
    logic [63:0] override_group;
    int presented_tag;
    logic [63:0] presented;
    bit in_reset = 1'b0;

    task automatic cycle(input logic [4:0] next_address, input logic next_write, input logic [23:0] next_data);
        logic [63:0] group;
        int tag;

        @(negedge clk);
        if (group_queue.size() == 0) $fatal(1, "monitor_tb: the deserializer queue ran dry");
        group = group_queue.pop_front();
        tag = tag_queue.pop_front();
        if (use_override) group = override_group;
        presented = group;
        presented_tag = tag;
        reset = in_reset;
        address = next_address;
        write_enable = next_write;
        write_data = next_data;
        gray_words = in_reset ? 'x : group;

        @(posedge clk);
        #(CHECK_DELAY);

        // Compare every word
        if (!in_reset) begin
            for (int word = 0; word < WORDS; word++) begin
                logic [3:0] expected;
                expected = code_of_gray[group[4 * word +: 4]];
                if (codes[4 * word +: 4] !== expected) begin
                    fail($sformatf("word %0d of Gray %b decoded to %b, expected %b", word,
                                   group[4 * word +: 4], codes[4 * word +: 4], expected));
                end
            end
        end

        // Follow the count window
        if (!in_reset) begin
            bit clear_now;
            bit start_now;
            clear_now = next_write && next_address == CONTROL && next_data[1];
            start_now = next_write && next_address == CONTROL && next_data[0];
            if (!clear_now && reference_remaining > 0) begin
                reference_add(group);
                reference_remaining--;
            end
            if (clear_now) begin
                for (int bin = 0; bin < BINS; bin++) reference[bin] = '0;
                reference_remaining = 0;
            end
            if (start_now) reference_remaining = reference_length;
            if (next_write && next_address == LENGTH) reference_length = next_data;
        end

        if (watching) begin
            for (int bit_index = 0; bit_index < 64; bit_index++) begin
                if ($isunknown(codes[bit_index])) unknown_codes[bit_index] = 1'b1;
            end
            for (int bit_index = 0; bit_index < 24; bit_index++) begin
                if ($isunknown(read_data[bit_index])) unknown_read[bit_index] = 1'b1;
            end
        end
    endtask

    task automatic idle(input int count);
        repeat (count) cycle(STATUS, 1'b0, '0);
    endtask

    task automatic write_register(input logic [4:0] where, input logic [23:0] value);
        cycle(where, 1'b1, value);
    endtask

    task automatic read_register(input logic [4:0] where, output logic [23:0] value);
        cycle(where, 1'b0, '0);
        value = read_data;
    endtask

    // Poll status until done, then compare every bin
    task automatic finish_run(input string name, input int limit);
        logic [23:0] status;
        logic [23:0] value;
        int waited = 0;
        int total = 0;
        string line = "";

        read_register(STATUS, status);
        while (status !== 24'h1 && waited < limit) begin
            read_register(STATUS, status);
            waited++;
        end
        if (status !== 24'h1) fail($sformatf("%s: status %h, not done after %0d cycles", name, status, limit));
        if (reference_remaining != 0) fail($sformatf("%s: done with %0d groups left", name, reference_remaining));

        for (int bin = 0; bin < BINS; bin++) begin
            read_register(FIRST_BIN + bin[4:0], value);
            if (value !== reference[bin]) begin
                fail($sformatf("%s: bin %0d reads %0d, expected %0d", name, bin, value, reference[bin]));
            end
            total += reference[bin];
            line = {line, $sformatf(" %0d", reference[bin])};
        end
        $display("monitor_tb: %s bins%s (%0d words)", name, line, total);
    endtask

    // Checks
    initial begin : checks
        logic [23:0] value;
        logic [63:0] constant;

        $timeformat(-12, 0, " ps", 0);
        reset = 1'bx;
        gray_words = 'x;
        address = 'x;
        write_enable = 1'bx;
        write_data = 'x;
        for (int bin = 0; bin < BINS; bin++) reference[bin] = '0;

        // Wait for the deserializer
        while (group_queue.size() < 2) @(negedge sample_clock);

        // Reset with every input unknown
        $display("monitor_tb: reset with unknown inputs");
        in_reset = 1'b1;
        watching = 1'b1;
        repeat (3) cycle('x, 1'bx, 'x);
        in_reset = 1'b0;

        // Every address reads zero after reset
        $display("monitor_tb: registers after reset");
        for (int where = 0; where < 32; where++) begin
            read_register(where[4:0], value);
            if (value !== '0) fail($sformatf("address %h reads %h after reset", where, value));
        end

        // Length register
        write_register(LENGTH, 24'hA5C3F0);
        read_register(LENGTH, value);
        if (value !== 24'hA5C3F0) fail($sformatf("length reads %h, expected a5c3f0", value));

        // Sine run
        $display("monitor_tb: sine, %0d groups of the model's codes", SINE_GROUPS);
        write_register(LENGTH, SINE_GROUPS);
        write_register(CONTROL, CLEAR | START);
        read_register(STATUS, value);
        if (value !== 24'h2) fail($sformatf("status %h during the sine run, expected busy", value));
        idle(SINE_GROUPS);
        finish_run("sine", 8);

        // Ramp run, from the ramp's second group on
        $display("monitor_tb: ramp, %0d groups of the model's codes", RAMP_GROUPS);
        write_register(LENGTH, RAMP_GROUPS);
        if (presented_tag != SINE) fail("the sine run outlasted the sine");
        while (presented_tag != RAMP) idle(1);
        idle(1);
        write_register(CONTROL, CLEAR | START);
        idle(RAMP_GROUPS);
        if (presented_tag != RAMP) fail("the ramp run outlasted the ramp");
        finish_run("ramp", 8);
        for (int bin = 0; bin < BINS; bin++) begin
            if (reference[bin] == 0) fail($sformatf("the ramp never reached code %0d", bin));
        end

        // Second run adds to the bins
        $display("monitor_tb: second run without clear");
        write_register(LENGTH, 5);
        write_register(CONTROL, START);
        idle(5);
        finish_run("second run", 8);

        // Empty run
        $display("monitor_tb: run of length zero");
        write_register(LENGTH, 0);
        write_register(CONTROL, START);
        finish_run("empty run", 8);

        // Clear during a run
        $display("monitor_tb: clear during a run");
        write_register(LENGTH, 20);
        write_register(CONTROL, START);
        idle(6);
        write_register(CONTROL, CLEAR);
        idle(3);
        read_register(STATUS, value);
        if (value !== 24'h0) fail($sformatf("status %h after a clear, expected idle", value));
        for (int bin = 0; bin < BINS; bin++) begin
            read_register(FIRST_BIN + bin[4:0], value);
            if (value !== '0) fail($sformatf("bin %0d reads %0d after a clear", bin, value));
        end

        // Saturation, from two bins loaded close to full through the hierarchy
        // Counting to full scale through the port would take a million cycles.
        $display("monitor_tb: saturation");
        reference[9] = BIN_FULL - 40;
        reference[3] = BIN_FULL - 100;
        @(negedge clk);
        monitor.histogram = {reference[15], reference[14], reference[13], reference[12],
                             reference[11], reference[10], reference[9], reference[8],
                             reference[7], reference[6], reference[5], reference[4],
                             reference[3], reference[2], reference[1], reference[0]};
        for (int word = 0; word < WORDS; word++) constant[4 * word +: 4] = word < 14 ? 4'd9 : 4'd3;
        override_group = group_of_codes(constant);
        use_override = 1'b1;
        write_register(LENGTH, 4);
        write_register(CONTROL, START);
        idle(4);
        finish_run("saturation", 8);
        if (reference[9] != BIN_FULL) fail("the saturation test did not reach full scale");
        use_override = 1'b0;

        // Results
        $display("monitor_tb: %0d failures in all", failures);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", ones(unknown_codes) + ones({40'd0, unknown_read}));
        $finish;
    end

    initial begin : watchdog
        #(TIME_LIMIT * 1.0);
        $fatal(1, "monitor_tb: no result after %0.0f ps", TIME_LIMIT);
    end

endmodule
