// Replays the logic inputs of a transistor run into the RTL alone, under Icarus.
// Each line of +events is "time_ps input value" (inputs numbered as the d_cosim
// wrapper's din), and each line of +samples is "time_ps name". At every sample
// time the bench prints "name" and the wrapper's dout in hex, for scripts/replay.py.

`timescale 1ps/1fs

module logic_replay;

  logic [6:0] din = '0;
  logic [123:0] dout;

  chusplit_cosim logic_unit (.din(din), .dout(dout));

  string events_file, samples_file;
  integer events, samples, fields, input_index, value;
  real at;
  string name;

  initial begin
    if (!$value$plusargs("events=%s", events_file) || !$value$plusargs("samples=%s", samples_file)) begin
      $display("error: +events and +samples are needed");
      $finish;
    end
    events = $fopen(events_file, "r");
    samples = $fopen(samples_file, "r");
    if (events == 0 || samples == 0) begin
      $display("error: cannot open %s or %s", events_file, samples_file);
      $finish;
    end
  end

  // inputs
  initial begin
    #0;
    while (!$feof(events)) begin
      fields = $fscanf(events, "%f %d %d\n", at, input_index, value);
      if (fields == 3) begin
        if (at > $realtime)
          #(at - $realtime);
        din[input_index] = value[0];
      end else if (!$feof(events)) begin
        $display("error: unreadable event line");
        $finish;
      end
    end
  end

  // outputs
  initial begin
    #0;
    while (!$feof(samples)) begin
      fields = $fscanf(samples, "%f %s\n", at, name);
      if (fields == 2) begin
        if (at > $realtime)
          #(at - $realtime);
        $display("%s %h", name, dout);
      end else if (!$feof(samples)) begin
        $display("error: unreadable sample line");
        $finish;
      end
    end
    $display("done");
    $finish;
  end

endmodule
