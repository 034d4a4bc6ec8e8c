// Real-number model of the QUESP macro around the sequencer's RTL. The sequencer registers each command on
// the rising edge of CLK; in the low phase that follows, the model raises the word's wordline, reads or writes
// the word and drives Q, with every delay taken from the block chain that the transistors follow. Delays and
// energies come from a parameter file written by model/characterise.py at one corner (+params=FILE).

`timescale 1ns / 1fs

module quesp_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    localparam real UNSET = -1.0e30;

    logic [3:0]  AR;
    logic [15:0] DR;
    logic        ACC_H, ACC_C, WR, RAIL_W, SEL_H, SEL_C;

    quesp_sequencer sequencer (
        .CLK, .RST_N, .CE, .WE, .A, .D,
        .AR, .DR, .ACC_H, .ACC_C, .WR, .RAIL_W, .SEL_H, .SEL_C
    );

    logic [15:0] memory [16];
    logic [15:0] wordline = '0;
    initial Q = 'x;

    // For benches: energy totals in joules, and the last read's access time and sense margin (its sense
    // enable less the time that its bitlines reach the split that the amplifier needs, or that an 8T read
    // bitline falls through the sense threshold) in nanoseconds.
    real energy_all = 0.0;
    real energy_array = 0.0;
    real access_ns = 0.0;
    real sense_margin_ns = 0.0;
    int  reads = 0;
    int  writes = 0;

    logic       busy = 1'b0;
    logic       busy_write;
    logic [3:0] busy_word;

    // stage delays in seconds, from CLK falling
    real clock_to_wlen = UNSET;
    real decoder = UNSET;
    real wordline_hot = UNSET, wordline_cold = UNSET;
    real split_hot = UNSET, split_cold = UNSET;
    real rbl_fall_hot = UNSET;  // 8T build, in place of split_hot
    real sense_timer_hot = UNSET, sense_timer_cold = UNSET;
    real sense_amp_hot = UNSET, sense_amp_cold = UNSET;
    real output_hot = UNSET, output_cold = UNSET;
    real read_pulse_hot = UNSET, read_pulse_cold = UNSET;
    real write_pulse_hot = UNSET, write_pulse_cold = UNSET;

    // energies in joules per cycle, from the region's array pins and from all pins
    real read_hot_array = UNSET, read_hot_all = UNSET;
    real read_cold_array = UNSET, read_cold_all = UNSET;
    real write_hot_array = UNSET, write_hot_all = UNSET;
    real write_cold_array = UNSET, write_cold_all = UNSET;
    real idle_all = UNSET;

    // parameter file
    task automatic need(string name, real value);
        if (value == UNSET)
            $fatal(1, "quesp_model: the parameter file has no %s", name);
    endtask

    initial begin
        string path, name;
        real value;
        int file;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "quesp_model: name the parameter file with +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "quesp_model: cannot open %s", path);
        while ($fscanf(file, "%s %f\n", name, value) == 2) begin
            if (name == "clock_to_wlen") clock_to_wlen = value;
            else if (name == "decoder") decoder = value;
            else if (name == "wordline_hot") wordline_hot = value;
            else if (name == "wordline_cold") wordline_cold = value;
            else if (name == "split_hot") split_hot = value;
            else if (name == "split_cold") split_cold = value;
            else if (name == "rbl_fall_hot") rbl_fall_hot = value;
            else if (name == "sense_timer_hot") sense_timer_hot = value;
            else if (name == "sense_timer_cold") sense_timer_cold = value;
            else if (name == "sense_amp_hot") sense_amp_hot = value;
            else if (name == "sense_amp_cold") sense_amp_cold = value;
            else if (name == "output_hot") output_hot = value;
            else if (name == "output_cold") output_cold = value;
            else if (name == "read_pulse_hot") read_pulse_hot = value;
            else if (name == "read_pulse_cold") read_pulse_cold = value;
            else if (name == "write_pulse_hot") write_pulse_hot = value;
            else if (name == "write_pulse_cold") write_pulse_cold = value;
            else if (name == "read_hot_array") read_hot_array = value;
            else if (name == "read_hot_all") read_hot_all = value;
            else if (name == "read_cold_array") read_cold_array = value;
            else if (name == "read_cold_all") read_cold_all = value;
            else if (name == "write_hot_array") write_hot_array = value;
            else if (name == "write_hot_all") write_hot_all = value;
            else if (name == "write_cold_array") write_cold_array = value;
            else if (name == "write_cold_all") write_cold_all = value;
            else if (name == "idle_all") idle_all = value;
            else $fatal(1, "quesp_model: unknown parameter %s in %s", name, path);
        end
        if (!$feof(file))
            $fatal(1, "quesp_model: %s has a line that is not a name and a number", path);
        $fclose(file);

        need("clock_to_wlen", clock_to_wlen);
        need("decoder", decoder);
        need("wordline_hot", wordline_hot);
        need("wordline_cold", wordline_cold);
        if ((split_hot == UNSET) == (rbl_fall_hot == UNSET))
            $fatal(1, "quesp_model: the parameter file needs exactly one of split_hot and rbl_fall_hot");
        need("split_cold", split_cold);
        need("sense_timer_hot", sense_timer_hot);
        need("sense_timer_cold", sense_timer_cold);
        need("sense_amp_hot", sense_amp_hot);
        need("sense_amp_cold", sense_amp_cold);
        need("output_hot", output_hot);
        need("output_cold", output_cold);
        need("read_pulse_hot", read_pulse_hot);
        need("read_pulse_cold", read_pulse_cold);
        need("write_pulse_hot", write_pulse_hot);
        need("write_pulse_cold", write_pulse_cold);
        need("read_hot_array", read_hot_array);
        need("read_hot_all", read_hot_all);
        need("read_cold_array", read_cold_array);
        need("read_cold_all", read_cold_all);
        need("write_hot_array", write_hot_array);
        need("write_hot_all", write_hot_all);
        need("write_cold_array", write_cold_array);
        need("write_cold_all", write_cold_all);
        need("idle_all", idle_all);
    end

    function automatic real later(real first, real second);
        return first > second ? first : second;
    endfunction

    // Access in the low phase. The sense amplifier starts on the later of its enable and a bitline split
    // that it can resolve, so a slow wordline shows in the access time even where the timer hides it. The
    // 8T build's hot sense stage has one read bitline, and is ready once it falls through its threshold.
    always @(negedge CLK) begin : access
        logic hot, write;
        logic [3:0] word;
        logic [15:0] data;
        real wordline_on, sense_ready, sense_enable, data_out, q_valid, pulse;

        if (RST_N && (ACC_H || ACC_C)) begin
            hot   = ACC_H;
            write = WR;
            word  = AR;
            data  = DR;
            busy = 1'b1;
            busy_write = write;
            busy_word = word;

            wordline_on  = clock_to_wlen + decoder + (hot ? wordline_hot : wordline_cold);
            if (hot && rbl_fall_hot != UNSET)
                sense_ready = wordline_on + rbl_fall_hot;
            else
                sense_ready = wordline_on + (hot ? split_hot : split_cold);
            sense_enable = clock_to_wlen + (hot ? sense_timer_hot : sense_timer_cold);
            data_out     = later(sense_enable, sense_ready) + (hot ? sense_amp_hot : sense_amp_cold);
            q_valid      = data_out + (hot ? output_hot : output_cold);
            if (write)
                pulse = hot ? write_pulse_hot : write_pulse_cold;
            else
                pulse = hot ? read_pulse_hot : read_pulse_cold;

            if (write) begin
                writes++;
                energy_all   += hot ? write_hot_all : write_cold_all;
                energy_array += hot ? write_hot_array : write_cold_array;
            end else begin
                reads++;
                energy_all   += hot ? read_hot_all : read_cold_all;
                energy_array += hot ? read_hot_array : read_cold_array;
                access_ns = q_valid * 1e9;
                sense_margin_ns = (sense_enable - sense_ready) * 1e9;
            end

            fork
                begin
                    #(wordline_on * 1e9) wordline[word] = 1'b1;
                    #(pulse * 1e9) wordline[word] = 1'b0;
                    if (write)
                        memory[word] = data;
                end
                if (!write)
                    #(q_valid * 1e9) Q = memory[word];
            join
            busy = 1'b0;
        end else begin
            energy_all += idle_all;
        end
    end

    // A reset in the middle of an access ends its wordline and leaves its word, or Q on a read, undefined.
    always @(negedge RST_N) begin
        if (busy) begin
            if (busy_write)
                memory[busy_word] = 'x;
            else
                Q = 'x;
        end
        disable access;
        busy = 1'b0;
        wordline = '0;
    end

endmodule
