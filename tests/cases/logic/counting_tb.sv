module counting_tb;
    int failures = 0;
    initial begin
        repeat (5) failures++;
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
