// ---------------------------------------------------------------------------
// kick_test_reset_tb.sv: unknown outputs after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kick_test_reset_tb;

  logic tclk   = 1'b0;
  logic trst_n;
  logic test   = 1'b1;
  logic shift  = 1'b0;
  logic sdi    = 1'b0;
  logic start  = 1'b0;
  logic pg_t   = 1'b0;
  logic done;
  logic pass;
  logic sdo;

  kick_test dut (.*);

  // field: never reset, test pulled low, every other input undriven
  logic field_done;
  logic field_pass;
  logic field_sdo;

  kick_test field (
      .tclk  (tclk),
      .trst_n(1'bx),
      .test  (1'b0),
      .shift (1'bz),
      .sdi   (1'bz),
      .start (1'bz),
      .pg_t  (1'bx),
      .done  (field_done),
      .pass  (field_pass),
      .sdo   (field_sdo)
  );

  // ---------------------------------------------------------------------------
  // Tally
  // ---------------------------------------------------------------------------
  int unknown_outputs = 0;
  int checks          = 0;

  task automatic judge(input string where, input string name, input logic value);
    checks = checks + 1;
    if ($isunknown(value)) begin
      unknown_outputs = unknown_outputs + 1;
      $display("UNKNOWN %s: %s is %b", where, name, value);
    end
  endtask

  task automatic sample(input string where);
    judge(where, "done", done);
    judge(where, "pass", pass);
    judge(where, "sdo", sdo);
    judge(where, "field done", field_done);
    judge(where, "field pass", field_pass);
    judge(where, "field sdo", field_sdo);
  endtask

  task automatic tick(input int edges = 1);
    repeat (edges) begin
      #5 tclk = 1'b1;
      #5 tclk = 1'b0;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin
    // reset before any clock edge, driven from an unknown pin level
    #1 trst_n = 1'b0;
    #4 sample("reset, no clock");

    // reset held while the tester's inputs are still undriven
    {shift, sdi, start, pg_t} = 4'bxxxx;
    for (int index = 0; index < 4; index++) begin
      tick();
      sample($sformatf("reset held, inputs unknown, edge %0d", index));
    end

    // released with the inputs driven
    {shift, sdi, start, pg_t} = 4'b0000;
    trst_n = 1'b1;
    for (int index = 0; index < 8; index++) begin
      tick();
      sample($sformatf("after release, edge %0d", index));
    end

    // reset in the middle of a measurement whose pg_t is unknown
    start = 1'b1;
    pg_t  = 1'bx;
    tick(3);
    start = 1'b0;
    tick(3);
    #2 trst_n = 1'b0;
    #1 sample("reset in a measurement, no clock");
    tick(2);
    sample("reset in a measurement, two edges");
    pg_t = 1'b0;
    trst_n = 1'b1;
    for (int index = 0; index < 4; index++) begin
      tick();
      sample($sformatf("after second release, edge %0d", index));
    end

    // shift chain after reset
    shift = 1'b1;
    for (int index = 0; index < 30; index++) begin
      tick();
      sample($sformatf("chain after reset, shift %0d", index));
    end
    shift = 1'b0;

    $display("kick_test_reset_tb: %0d checks", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
