// Model testbench: plays a list of timed events into the channel model.

`timescale 1ns / 1ps

module model_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic speed = 1'b0;
    real dtk = 0.0;
    real out, vint, hold;
    logic valid;

    haibdi_model dut (.*);

    // 10 MHz, first rising edge at 50 ns as in the channel testbench
    initial begin
        #50.5;
        forever begin
            clk = 1'b1;
            #50;
            clk = 1'b0;
            #50;
        end
    end

    // Each line of the event file is: kind, time in ns, the active detector's
    // temperature step in K, and the speed pin's level or a measurement's index.
    initial begin
        string path, kind;
        int fd, fields, number;
        real time_ns, value;

        if (!$value$plusargs("events=%s", path))
            $fatal(1, "no event file given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open %s", path);

        while (!$feof(fd)) begin
            fields = $fscanf(fd, "%s %f %f %d\n", kind, time_ns, value, number);
            if (fields != 4)
                $fatal(1, "unreadable event line in %s", path);
            if (time_ns < $realtime)
                $fatal(1, "events out of order at %g ns", time_ns);
            #(time_ns - $realtime);

            if (kind == "release")
                rst_n = 1'b1;
            else if (kind == "temperature")
                dtk = value;
            else if (kind == "speed")
                speed = number[0];
            else if (kind == "measure")
                $display("out_%0d = %.9e valid = %0d", number, out, valid);
            else if (kind == "stop")
                $finish;
            else
                $fatal(1, "unknown event %s", kind);
        end
        $fatal(1, "event file has no stop");
    end

endmodule
