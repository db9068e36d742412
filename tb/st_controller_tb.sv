// ---------------------------------------------------------------------------
// st_controller_tb.sv  Self-checking controller bench against model vectors
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module st_controller_tb;

    // -----------------------------------------------------------------------
    // Timing, ns
    // -----------------------------------------------------------------------

    localparam int PERIOD     = 10000;
    localparam int EDGE       = 9900;          // rising edge within the cycle
    localparam int SETTLE     = 1000;          // outputs read after the edge
    localparam int LEAD       = 200;           // inputs driven before the edge
    localparam int MAX_REPORT = 20;            // mismatch lines printed

    typedef enum int {RESET_TEST, MODEL_SWEEP, CYCLES_ZERO, TRIM_EXTREMES, START_IGNORED,
                      TEST_COUNT} test_t;

    logic              clk;
    logic              rst_n;
    logic              start;
    logic [12:0]       cycles;
    logic signed [7:0] trim;
    logic              bs;
    logic              int_rst;
    logic              trim_en;
    logic              trim_neg;
    logic [12:0]       count;
    logic              done;

    int failures [TEST_COUNT];
    int compared [TEST_COUNT];
    int cases    [TEST_COUNT];
    int reported;
    int case_index;
    int cycle_index;

    st_controller dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .cycles   (cycles),
        .trim     (trim),
        .bs       (bs),
        .int_rst  (int_rst),
        .trim_en  (trim_en),
        .trim_neg (trim_neg),
        .count    (count),
        .done     (done)
    );

    // -----------------------------------------------------------------------
    // Clock, rising 9.9 us into each cycle
    // -----------------------------------------------------------------------

    initial begin
        clk = 1'b0;
        #(EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    function automatic string test_name(test_t test);
        case (test)
            RESET_TEST:    return "reset";
            MODEL_SWEEP:   return "model_sweep";
            CYCLES_ZERO:   return "cycles_zero";
            TRIM_EXTREMES: return "trim_extremes";
            START_IGNORED: return "start_ignored";
            default:       return "unknown";
        endcase
    endfunction

    task automatic fail(test_t test, string message);
        failures[test]++;
        if (reported < MAX_REPORT)
            $display("mismatch %s case %0d cycle %0d at %0d ns: %s",
                     test_name(test), case_index, cycle_index, $time, message);
        reported++;
    endtask

    task automatic expect_value(test_t test, string signal, logic [12:0] actual,
                                logic [12:0] expected);
        compared[test]++;
        if (actual !== expected)
            fail(test, $sformatf("%s is %0d, expected %0d", signal, actual, expected));
    endtask

    // Icarus 13 gave $isunknown of a concatenation the wrong value inside a
    // condition, so the outputs are gathered into one variable first.
    task automatic expect_known(test_t test);
        logic [16:0] outputs;

        outputs = {int_rst, trim_en, trim_neg, count, done};
        compared[test]++;
        if ($isunknown(outputs))
            fail(test, $sformatf("unknown output: int_rst %b trim_en %b trim_neg %b count %b done %b",
                                 int_rst, trim_en, trim_neg, count, done));
    endtask

    task automatic expect_reset_values(test_t test);
        expect_known(test);
        expect_value(test, "int_rst", int_rst, 1);
        expect_value(test, "trim_en", trim_en, 0);
        expect_value(test, "trim_neg", trim_neg, 0);
        expect_value(test, "count", count, 0);
        expect_value(test, "done", done, 0);
    endtask

    // from the read point after one edge to the drive point before the next
    task automatic to_drive_point();
        #(PERIOD - SETTLE - LEAD);
    endtask

    task automatic to_read_point();
        @(posedge clk);
        #(SETTLE);
    endtask

    // -----------------------------------------------------------------------
    // Reset test
    // -----------------------------------------------------------------------

    // Inputs are busy throughout, so a reset that lets start or bs through
    // shows up as a wrong value as well as an unknown one.
    task automatic reset_test();
        rst_n  = 1'b0;
        start  = 1'b1;
        cycles = 13'd5;
        trim   = -8'sd3;
        bs     = 1'b1;

        #1;
        expect_reset_values(RESET_TEST);

        repeat (3) begin
            to_read_point();
            expect_reset_values(RESET_TEST);
        end

        // release between edges
        #(PERIOD / 2 - SETTLE);
        start = 1'b0;
        rst_n = 1'b1;
        #1;
        expect_reset_values(RESET_TEST);

        repeat (3) begin
            to_read_point();
            expect_reset_values(RESET_TEST);
        end

        // asynchronous reset in the middle of a conversion
        to_drive_point();
        start  = 1'b1;
        cycles = 13'd256;
        trim   = -8'sd128;
        to_read_point();
        to_drive_point();
        start = 1'b0;
        repeat (20) begin
            to_read_point();
            expect_known(RESET_TEST);
            expect_value(RESET_TEST, "int_rst", int_rst, 0);
            to_drive_point();
            bs = ~bs;
        end

        // no clock edge between asserting reset and the check
        to_read_point();
        #(PERIOD / 2 - SETTLE);
        rst_n = 1'b0;
        #1;
        expect_reset_values(RESET_TEST);

        to_read_point();
        expect_reset_values(RESET_TEST);
        #(PERIOD / 2 - SETTLE);
        rst_n = 1'b1;

        to_read_point();
        expect_reset_values(RESET_TEST);
        to_drive_point();
    endtask

    // -----------------------------------------------------------------------
    // Model cases
    // -----------------------------------------------------------------------

    task automatic read_line(int file, output string line);
        int status;
        line = "";
        status = $fgets(line, file);
        if (status == 0)
            $fatal(1, "vectors end before their last line");
    endtask

    function automatic logic is_bit(byte character);
        return character == "0" || character == "1";
    endfunction

    // Each cycle line is exactly "b b b", so a garbled line stops the bench.
    task automatic read_cycle(int file, output logic bit_used, output logic carry,
                              output logic negative);
        string line;
        int    length;

        read_line(file, line);
        length = line.len();
        if (length > 0 && line[length - 1] == "\n")
            length--;
        if (length != 5 || !is_bit(line[0]) || line[1] != " " || !is_bit(line[2])
            || line[3] != " " || !is_bit(line[4]))
            $fatal(1, "vector line does not parse: %s", line);
        bit_used = line[0] == "1";
        carry    = line[2] == "1";
        negative = line[4] == "1";
    endtask

    // The start pins carry other values once the conversion has begun, so
    // a controller that reads them after the start edge is caught.
    task automatic run_case(int file, test_t test, int length, int trim_word, int expected_count);
        logic bit_used;
        logic carry;
        logic negative;
        logic stray_start;

        stray_start = (test == START_IGNORED);
        cases[test]++;
        cycle_index = -1;

        start  = 1'b1;
        cycles = 13'(length);
        trim   = 8'(trim_word);
        bs     = 1'b1;
        to_read_point();

        // reset cycle
        expect_known(test);
        expect_value(test, "int_rst", int_rst, 1);
        expect_value(test, "trim_en", trim_en, 0);
        expect_value(test, "trim_neg", trim_neg, trim_word < 0);
        expect_value(test, "count", count, 0);
        expect_value(test, "done", done, 0);
        to_drive_point();

        start  = stray_start;
        cycles = ~13'(length);
        trim   = ~8'(trim_word);
        if (length > 0) begin
            read_cycle(file, bit_used, carry, negative);
            bs = bit_used;
        end

        // counted cycles
        for (int k = 0; k < length; k++) begin
            cycle_index = k;
            to_read_point();
            expect_known(test);
            expect_value(test, "int_rst", int_rst, 0);
            expect_value(test, "trim_en", trim_en, carry);
            expect_value(test, "trim_neg", trim_neg, negative);
            to_drive_point();

            start = stray_start && (k == length / 2 || k == length - 1);
            if (k < length - 1) begin
                read_cycle(file, bit_used, carry, negative);
                bs = bit_used;
            end else begin
                // the bit decided in the last cycle is never used
                bs = 1'b1;
            end
        end

        // end of conversion
        cycle_index = length;
        to_read_point();
        expect_known(test);
        expect_value(test, "done", done, 1);
        expect_value(test, "int_rst", int_rst, 1);
        expect_value(test, "trim_en", trim_en, 0);
        expect_value(test, "count", count, 13'(expected_count));
        to_drive_point();

        // idle, results held
        start = 1'b0;
        repeat (2) begin
            to_read_point();
            expect_known(test);
            expect_value(test, "done", done, 1);
            expect_value(test, "int_rst", int_rst, 1);
            expect_value(test, "trim_en", trim_en, 0);
            expect_value(test, "count", count, 13'(expected_count));
            to_drive_point();
        end
    endtask

    task automatic model_cases(string path);
        int    file;
        string line;
        string name;
        int    length;
        int    trim_word;
        int    expected_count;
        test_t test;
        bit    found;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open vectors %s", path);

        forever begin
            read_line(file, line);
            if (line.len() > 0 && line[0] == "#")
                continue;
            if (line == "end\n" || line == "end")
                break;
            if ($sscanf(line, "case %s %d %d %d", name, length, trim_word, expected_count) != 4)
                $fatal(1, "vector header does not parse: %s", line);

            found = 1'b0;
            for (int t = MODEL_SWEEP; t < TEST_COUNT; t++) begin
                if (name == test_name(test_t'(t))) begin
                    test  = test_t'(t);
                    found = 1'b1;
                end
            end
            if (!found || length < 0 || length > 8191 || trim_word < -128 || trim_word > 127)
                $fatal(1, "vector header is out of range: %s", line);

            case_index++;
            run_case(file, test, length, trim_word, expected_count);
        end

        $fclose(file);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        string path;
        int    total_failures;
        int    total_compared;

        if (!$value$plusargs("vectors=%s", path))
            path = "tests/cases/controller_vectors.txt";

        reported    = 0;
        case_index  = 0;
        cycle_index = -1;
        for (int t = 0; t < TEST_COUNT; t++) begin
            failures[t] = 0;
            compared[t] = 0;
            cases[t]    = 0;
        end

        reset_test();
        model_cases(path);

        total_failures = 0;
        total_compared = 0;
        for (int t = 0; t < TEST_COUNT; t++) begin
            $display("test %s: cases %0d, compared %0d, failures %0d",
                     test_name(test_t'(t)), cases[t], compared[t], failures[t]);
            total_failures += failures[t];
            total_compared += compared[t];
        end
        $display("failures = %0d", total_failures);
        $display("compared = %0d", total_compared);
        $finish(0);
    end

endmodule
