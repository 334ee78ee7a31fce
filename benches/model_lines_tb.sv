// Line-driven testbench of the channel model: one detector step and window per line,
// and the held output of every line written out.

`timescale 1ns / 1ps

module model_lines_tb;

    localparam int MAX_LINES = 1000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic speed = 1'b0;
    real dtk = 0.0;
    real out, vint, hold;
    logic valid;

    haibdi_model dut (.*);

    always #50 clk = ~clk;

    bit line_slow [MAX_LINES];
    real line_dt [MAX_LINES];
    int lines = 0;
    int line = -1;
    int sampled = -1;
    int written = 0;
    int output_file;

    // A line's current is set as its window opens, and the next line's window is asked
    // for on the speed pin, which the sequencer samples in this line's reset phase.
    always @(negedge dut.rst_sw) if (rst_n) begin
        line++;
        if (line < lines) begin
            dtk = line_dt[line];
            speed = line + 1 < lines ? line_slow[line + 1] : line_slow[line];
        end
    end

    always @(negedge dut.smp_sw) if (rst_n && line >= 0 && line < lines) begin
        if (dut.mode_sw != line_slow[line])
            $fatal(1, "line %0d ran in the wrong window", line);
        sampled = line;
    end

    always @(posedge valid) if (sampled >= 0) begin
        $fdisplay(output_file, "%0d %0d %.9g %.9e", sampled, line_slow[sampled], line_dt[sampled], out);
        written++;
        sampled = -1;
        if (written == lines)
            $finish;
    end

    initial begin
        string path, out_path;
        int fd, slow;
        real dt;

        if (!$value$plusargs("lines=%s", path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "give +lines= and +out=");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open %s", path);
        while (!$feof(fd) && lines < MAX_LINES) begin
            if ($fscanf(fd, "%d %f\n", slow, dt) != 2)
                $fatal(1, "unreadable line in %s", path);
            line_slow[lines] = slow[0];
            line_dt[lines] = dt;
            lines++;
        end
        // the first line after reset always has the 10 us window
        if (lines == 0 || line_slow[0])
            $fatal(1, "the first line must be a 10 us line");
        output_file = $fopen(out_path, "w");

        speed = lines > 1 ? line_slow[1] : 1'b0;
        #2000 rst_n = 1'b1;
        #(200.0e6) $fatal(1, "lines never finished");
    end

endmodule
