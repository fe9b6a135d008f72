`timescale 1ns / 1ps

module gain_decode_reset_tb;

    logic       drive = 0;
    logic [2:0] code = '0;
    tri   [2:0] pins;
    wire  [9:0] outputs;
    int         checks = 0;
    int         failures = 0;

    assign pins = drive ? code : 3'bzzz;

    gain_decode dut (
        .g0(pins[0]), .g1(pins[1]), .g2(pins[2]),
        .sel_1(outputs[0]), .sel_5(outputs[1]), .sel_10(outputs[2]), .sel_50(outputs[3]), .sel_100(outputs[4]),
        .sel_1_b(outputs[5]), .sel_5_b(outputs[6]), .sel_10_b(outputs[7]), .sel_50_b(outputs[8]),
        .sel_100_b(outputs[9])
    );

    task automatic check_known(input string step);
        for (int index = 0; index < 10; index++) begin
            checks++;
            if ($isunknown(outputs[index])) begin
                failures++;
                $display("%s, code %0d: output %0d is %b", step, code, index, outputs[index]);
            end
        end
    endtask

    initial begin
        // pins left floating first, so the outputs must be unknown or the check below sees nothing
        #1;
        checks++;
        if (!$isunknown(outputs)) begin
            failures++;
            $display("pins floating: outputs %b, expected unknown", outputs);
        end

        drive = 1;
        #1;
        check_known("pins driven");

        // walk up and back down
        for (int step = 1; step < 15; step++) begin
            code = 3'(step < 8 ? step : 14 - step);
            #1;
            check_known("walk");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
