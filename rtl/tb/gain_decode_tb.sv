`timescale 1ns / 1ps

module gain_decode_tb;

    logic [2:0] code;
    logic [4:0] selects, selects_b;
    logic [4:0] table_rows [0:7];
    string      table_path;
    string      names [0:4] = '{"sel_1", "sel_5", "sel_10", "sel_50", "sel_100"};
    int         checks = 0;
    int         failures = 0;

    gain_decode dut (
        .g0(code[0]), .g1(code[1]), .g2(code[2]),
        .sel_1(selects[4]), .sel_5(selects[3]), .sel_10(selects[2]), .sel_50(selects[1]), .sel_100(selects[0]),
        .sel_1_b(selects_b[4]), .sel_5_b(selects_b[3]), .sel_10_b(selects_b[2]), .sel_50_b(selects_b[1]),
        .sel_100_b(selects_b[0])
    );

    task automatic check(input int previous);
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            checks += 2;
            if (selects[bit_index] !== table_rows[code][bit_index]) begin
                failures++;
                $display("code %0d after %0d: %s is %b, expected %b",
                         code, previous, names[4 - bit_index], selects[bit_index], table_rows[code][bit_index]);
            end
            if (selects_b[bit_index] !== ~table_rows[code][bit_index]) begin
                failures++;
                $display("code %0d after %0d: %s_b is %b, expected %b",
                         code, previous, names[4 - bit_index], selects_b[bit_index], ~table_rows[code][bit_index]);
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "no +table= given");
        $readmemb(table_path, table_rows);
        foreach (table_rows[row])
            if ($isunknown(table_rows[row]))
                $fatal(1, "truth table %s has no full row %0d", table_path, row);

        // every code reached from every code
        for (int from = 0; from < 8; from++) begin
            for (int to = 0; to < 8; to++) begin
                code = 3'(from);
                #1;
                code = 3'(to);
                #1;
                check(from);
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
