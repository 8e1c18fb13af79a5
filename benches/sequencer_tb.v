// ----------------------------------------------------------------------
// sequencer_tb.v    Testbench of the strobe sequencer copy
// ----------------------------------------------------------------------

`timescale 1ps/1ps

module sequencer_tb;

    localparam LINE_BYTES = 256;
    localparam PATH_BYTES = 1024;

    reg        clk;
    reg        reset;
    reg  [8:0] top;
    reg  [8:0] trials;
    wire       trig;
    wire       track;
    wire [8:0] step;

    reg  [8*PATH_BYTES-1:0] stimulus_path;
    reg  [8*PATH_BYTES-1:0] vcd_path;
    reg  [8*LINE_BYTES-1:0] setting;
    reg  [8*LINE_BYTES-1:0] text;
    reg  [8*LINE_BYTES-1:0] clk_state;
    reg  [8*LINE_BYTES-1:0] reset_state;
    reg  [8*LINE_BYTES-1:0] extra;
    integer                 file;
    integer                 line_number;
    integer                 count;
    integer                 top_value;
    integer                 trials_value;
    reg signed [63:0]       stop_value = 0;
    real                    seconds;
    real                    last_seconds;
    reg                     found;
    reg                     reading;
    reg                     clk_level;
    reg                     reset_level;
    time                    at;

    sequencer dut (
        .clk           (clk),
        .reset         (reset),
        .trig_digital  (trig),
        .track_digital (track),
        .step          (step),
        .top           (top),
        .trials        (trials)
    );

    // ------------------------------------------------------------------
    // Stimulus file of the XSPICE d_source
    // ------------------------------------------------------------------

    function [7:0] first_character;
        input [8*LINE_BYTES-1:0] line;
        integer position;
        begin
            first_character = 8'd0;
            for (position = LINE_BYTES - 1; position >= 0; position = position - 1)
                if (first_character == 8'd0)
                    first_character = line[8*position +: 8];
        end
    endfunction

    // level of a d_source state such as 0s, 1r or Uz, and 1 in the top bit
    // when the state is one that d_source accepts
    function [1:0] level;
        input [8*LINE_BYTES-1:0] state;
        begin
            level = 2'b00;
            if (state[8*LINE_BYTES-1:16] == 0 && (state[7:0] == "s" || state[7:0] == "r"
                                                  || state[7:0] == "z" || state[7:0] == "u"))
                case (state[15:8])
                    "0":     level = 2'b10;
                    "1":     level = 2'b11;
                    "U":     level = 2'b1x;
                    default: level = 2'b00;
                endcase
        end
    endfunction

    // next line of values, with found low at the end of the file
    task next_entry;
        reg [1:0] clk_parsed;
        reg [1:0] reset_parsed;
        begin
            found   = 1'b0;
            reading = 1'b1;
            while (!found && reading) begin
                text = 0;
                if ($fgets(text, file) == 0)
                    reading = 1'b0;
                else begin
                    line_number = line_number + 1;
                    if (text[7:0] != "\n" && !$feof(file))
                        $fatal(1, "sequencer_tb: %0s line %0d is longer than %0d characters",
                               stimulus_path, line_number, LINE_BYTES - 1);
                    if (text[7:0] == "\n")
                        text = text >> 8;

                    if (first_character(text) != "*" && $sscanf(text, "%s", extra) > 0) begin
                        count        = $sscanf(text, "%f %s %s %s", seconds, clk_state, reset_state, extra);
                        clk_parsed   = level(clk_state);
                        reset_parsed = level(reset_state);
                        if (count != 3 || !clk_parsed[1] || !reset_parsed[1] || seconds < 0.0)
                            $fatal(1, "sequencer_tb: %0s line %0d is not TIME CLK RESET: %0s",
                                   stimulus_path, line_number, text);

                        found       = 1'b1;
                        at          = seconds * 1.0e12;
                        clk_level   = clk_parsed[0];
                        reset_level = reset_parsed[0];
                    end
                end
            end
        end
    endtask

    task open_stimulus;
        begin
            file = $fopen(stimulus_path, "r");
            if (file == 0)
                $fatal(1, "sequencer_tb: cannot open the stimulus file %0s", stimulus_path);
            line_number = 0;
        end
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "sequencer_tb: give the stimulus file as +stimulus=PATH");
        if (!$value$plusargs("vcd=%s", vcd_path))
            $fatal(1, "sequencer_tb: give the VCD file as +vcd=PATH");
        if (!$value$plusargs("top=%s", setting) || $sscanf(setting, "%d%s", top_value, extra) != 1
                || top_value < 0 || top_value > 511)
            $fatal(1, "sequencer_tb: give the top code as +top=N with N from 0 to 511");
        if (!$value$plusargs("trials=%s", setting) || $sscanf(setting, "%d%s", trials_value, extra) != 1
                || trials_value < 1 || trials_value > 511)
            $fatal(1, "sequencer_tb: give the trial count as +trials=N with N from 1 to 511");
        if (!$value$plusargs("stop=%s", setting) || $sscanf(setting, "%d%s", stop_value, extra) != 1
                || stop_value < 1)
            $fatal(1, "sequencer_tb: give the end of the run in ps as +stop=N with N above 0");

        // read the whole file once, so a bad line fails before the run
        open_stimulus;
        last_seconds = -1.0;
        next_entry;
        while (found) begin
            if (seconds <= last_seconds)
                $fatal(1, "sequencer_tb: %0s line %0d is not later than the line before",
                       stimulus_path, line_number);

            // The d_source schedules each line 100 ps ahead of its time,
            // and a first line after time 0 but within 100 ps of it stops
            // the source without a message.
            if (last_seconds <= 0.0 && seconds > 0.0 && seconds <= 100.0e-12)
                $fatal(1, "sequencer_tb: %0s line %0d is within 100 ps of time 0, which the d_source cannot apply",
                       stimulus_path, line_number);
            last_seconds = seconds;
            next_entry;
        end
        $fclose(file);

        $dumpfile(vcd_path);
        $dumpvars(0, trig, track, step);

        // Values are applied with nonblocking assignments, so a change at
        // time 0 reaches gates whose processes have not started yet.
        top    <= top_value;
        trials <= trials_value;

        open_stimulus;
        next_entry;
        while (found) begin
            if (at > $time)
                #(at - $time);
            clk   <= clk_level;
            reset <= reset_level;
            next_entry;
        end
        $fclose(file);
    end

    // end of the run
    initial begin
        wait (stop_value > 0);
        #(stop_value);
        $finish;
    end

endmodule
