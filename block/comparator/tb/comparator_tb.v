// Comparator testbench against the RTL
`timescale 1ns/1ps

module comparator_tb;

    reg  [7:0] a, b;
    wire gt, eq, gt_rtl, eq_rtl;
    reg  asleep;
    integer vectors, mismatches, floating, pair;

    comparator       rtl (.a(a), .b(b), .gt(gt_rtl), .eq(eq_rtl));
    comparator_gated dut (.a(a), .b(b), .gt(gt), .eq(eq));

    `include "gated_probes.vh"

    initial begin
        vectors = 0;
        mismatches = 0;
        floating = 0;
        clear_gated;

        // Every input pair; an x or z on an output is a mismatch
        for (pair = 0; pair < 65536; pair = pair + 1) begin
            {a, b} = pair[15:0];
            #1;
            vectors = vectors + 1;
            if (gt !== gt_rtl || eq !== eq_rtl) begin
                mismatches = mismatches + 1;
                if (mismatches <= 10)
                    $display("mismatch: a=%0d b=%0d gt=%b eq=%b, RTL gt=%b eq=%b",
                             a, b, gt, eq, gt_rtl, eq_rtl);
            end
            asleep = 0;
            check_gated;
            if (asleep)
                floating = floating + 1;
        end

        $display("comparator: %0d vectors, %0d mismatches, %0d with a floating (z or x) gated net",
                 vectors, mismatches, floating);
        report_gated;
        if (mismatches != 0 || vectors != 65536)
            $fatal(1, "comparator: netlist differs from the RTL");
        $finish;
    end

endmodule
