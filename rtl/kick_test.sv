// ---------------------------------------------------------------------------
// kick_test.sv: start-up time test controller
// ---------------------------------------------------------------------------

module kick_test (
    input  logic tclk,
    input  logic trst_n,
    input  logic test,
    input  logic shift,
    input  logic sdi,
    input  logic start,
    input  logic pg_t,
    output logic done,
    output logic pass,
    output logic sdo
);

  localparam int WIDTH = 10;
  localparam logic [WIDTH-1:0] FULL = '1;

  logic             pg_meta;
  logic             pg_sync;
  logic             start_last;
  logic             running;
  logic             finished;
  logic             passed;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] low;
  logic [WIDTH-1:0] high;

  logic             launch;
  logic             in_window;

  assign launch    = start && !start_last && !running;
  assign in_window = (count >= low) && (count <= high);

  // ---------------------------------------------------------------------------
  // pg_t synchroniser
  // ---------------------------------------------------------------------------
  always_ff @(posedge tclk or negedge trst_n) begin
    if (!trst_n) begin
      pg_meta <= 1'b0;
      pg_sync <= 1'b0;
    end else if (!test) begin
      pg_meta <= 1'b0;
      pg_sync <= 1'b0;
    end else begin
      pg_meta <= pg_t;
      pg_sync <= pg_meta;
    end
  end

  // ---------------------------------------------------------------------------
  // Measurement and shift chain
  // ---------------------------------------------------------------------------
  always_ff @(posedge tclk or negedge trst_n) begin
    if (!trst_n) begin
      start_last <= 1'b0;
      running    <= 1'b0;
      finished   <= 1'b0;
      passed     <= 1'b0;
      count      <= '0;
      low        <= '0;
      high       <= '0;
    end else if (!test) begin
      start_last <= 1'b0;
      running    <= 1'b0;
      finished   <= 1'b0;
      passed     <= 1'b0;
      count      <= '0;
      low        <= '0;
      high       <= '0;
    end else begin
      start_last <= start;

      if (launch) begin
        // A start with power-good already up is refused. It ends at once
        // with pass low and a count of 0.
        count    <= '0;
        running  <= !pg_sync;
        finished <= pg_sync;
        passed   <= 1'b0;
      end else if (running) begin
        if (pg_sync) begin
          running  <= 1'b0;
          finished <= 1'b1;
          passed   <= in_window;
        end else if (count == FULL - 1'b1) begin
          // a count of 1023 is always a time-out and never passes
          count    <= FULL;
          running  <= 1'b0;
          finished <= 1'b1;
          passed   <= 1'b0;
        end else begin
          count <= count + 1'b1;
        end
      end else if (shift) begin
        {high, low, count} <= {sdi, high, low, count[WIDTH-1:1]};
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  // Gate every output with test, so that the pins stay low in the field even
  // before the first tclk edge has cleared the registers.
  assign done = finished && test;
  assign pass = passed && test;
  assign sdo  = count[0] && test;

endmodule
