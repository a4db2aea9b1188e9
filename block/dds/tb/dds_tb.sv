`timescale 1ns / 1ps

module dds_tb;

    localparam int WATCHDOG_EDGES = 6000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [8:0] fcw = '0;
    logic [7:0] triangle;
    logic       msb;

    real        period_ns = 1.74;
    string      run;
    string      path;
    string      line;
    int         vectors;
    int         fields[4];
    int         edges = 0;
    int         rst_level, fcw_value, triangle_expected, msb_expected;

    dds dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .fcw     (fcw),
        .triangle(triangle),
        .msb     (msb)
    );

    always #(period_ns / 2.0) clk = ~clk;

    task automatic fail(input string message);
        $display("BENCH FAIL %s, edge %0d: %s", run, edges, message);
        $fatal(1);
    endtask

    // four unsigned decimal fields of at most three digits, and nothing else
    function automatic bit parse(input string text, output int values[4]);
        int count = 0;
        int start = -1;
        for (int i = 0; i <= text.len(); i++) begin
            if (i < text.len() && !(text[i] inside {" ", "\t", "\n", "\r"})) begin
                if (text[i] < "0" || text[i] > "9") return 0;
                if (start < 0) start = i;
                if (i - start >= 3) return 0;
            end else if (start >= 0) begin
                if (count == 4) return 0;
                values[count] = text.substr(start, i - 1).atoi();
                count++;
                start = -1;
            end
        end
        return count == 4;
    endfunction

    initial begin
        #(period_ns * WATCHDOG_EDGES);
        fail($sformatf("watchdog, no end after %0d clocks", WATCHDOG_EDGES));
    end

    initial begin
        void'($value$plusargs("period_ns=%f", period_ns));
        if (!$value$plusargs("vectors=%s", run)) begin
            run = "?";
            fail("no +vectors=NAME");
        end
        path = {"block/dds/tb/vectors/", run, ".txt"};
        vectors = $fopen(path, "r");
        if (vectors == 0) fail({"cannot open ", path});

        // inputs change a quarter period before the first rising edge, then at every falling edge
        #(period_ns / 4.0);
        while ($fgets(line, vectors) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if (!parse(line, fields)) fail({"unreadable vector line: ", line});
            {rst_level, fcw_value, triangle_expected, msb_expected} = {fields[0], fields[1], fields[2], fields[3]};
            if (rst_level > 1 || fcw_value > 511 || triangle_expected > 255 || msb_expected > 1)
                fail({"vector out of range: ", line});

            rst_n = rst_level[0];
            fcw = fcw_value[8:0];

            // asserted reset must clear the outputs before any clock edge
            #(period_ns / 8.0);
            if (!rst_n && (triangle != 8'd0 || msb != 1'b0))
                fail($sformatf("rst_n is low but triangle %0d msb %0d", triangle, msb));

            @(posedge clk);
            @(negedge clk);
            if (triangle !== triangle_expected[7:0] || msb !== msb_expected[0])
                fail($sformatf("fcw %0d: triangle %0d msb %0d, expected triangle %0d msb %0d",
                               fcw, triangle, msb, triangle_expected, msb_expected));
            edges++;
        end
        $fclose(vectors);

        if (edges == 0) fail({"no vectors in ", path});
        $display("FIGURE cycles %0d", edges);
        $display("BENCH PASS");
        $finish;
    end

endmodule
