// Pile-up rejection for the discriminator channels of the array.
module pileup #(
  parameter int CHANNELS = 8,
  parameter int WINDOW = 70
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic [CHANNELS-1:0] hit,
  input  logic [CHANNELS-1:0] peak,
  output logic [CHANNELS-1:0] accept,
  output logic [CHANNELS-1:0] pileup
);

  localparam int AGE_BITS = $clog2(WINDOW + 2);
  localparam logic [AGE_BITS-1:0] AGE_LIMIT = AGE_BITS'(WINDOW + 1);

  for (genvar c = 0; c < CHANNELS; c++) begin : channel

    // SYNCHRONISERS
    logic [1:0] hit_sync, peak_sync;
    logic       hit_last, peak_last;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        hit_sync  <= '0;
        peak_sync <= '0;
        hit_last  <= 1'b0;
        peak_last <= 1'b0;
      end else begin
        hit_sync  <= {hit_sync[0], hit[c]};
        peak_sync <= {peak_sync[0], peak[c]};
        hit_last  <= hit_sync[1];
        peak_last <= peak_sync[1];
      end

    // EDGES
    logic rise, in_tot, peak_rise;

    // A peak that is sampled with the falling edge of hit still belongs to the event.
    assign rise      = hit_sync[1] & ~hit_last;
    assign in_tot    = hit_sync[1] | hit_last;
    assign peak_rise = peak_sync[1] & ~peak_last & in_tot;

    // DECISION
    logic [AGE_BITS-1:0] age;        // cycles since the last leading edge, saturating
    logic                pending;    // latest event not yet decided
    logic                peak_seen;
    logic [1:0]          owed;       // pile-up pulses waiting for their slot
    logic                accept_q, pileup_q;
    logic                close, second_peak, accept_now;
    logic [1:0]          flagged;

    assign close       = rise && age <= AGE_BITS'(WINDOW);
    assign second_peak = pending & ~rise & peak_rise & peak_seen;

    // A hit that stays low for one sampled cycle only gives no cycle with in_tot low,
    // so the previous event is also released by the next leading edge.
    assign accept_now = pending && age == AGE_LIMIT && (!in_tot || rise);

    always_comb begin
      flagged = 2'd0;
      if (close) flagged = pending ? 2'd2 : 2'd1;
      else if (second_peak) flagged = 2'd1;
    end

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        age       <= AGE_LIMIT;
        pending   <= 1'b0;
        peak_seen <= 1'b0;
        owed      <= 2'd0;
        accept_q  <= 1'b0;
        pileup_q  <= 1'b0;
      end else begin
        if (rise) age <= AGE_BITS'(1);
        else if (age != AGE_LIMIT) age <= age + 1'b1;

        if (rise) begin
          pending   <= ~close;
          peak_seen <= peak_rise;
        end else if (second_peak || accept_now) begin
          pending <= 1'b0;
        end else if (peak_rise) begin
          peak_seen <= 1'b1;
        end

        accept_q <= accept_now;
        pileup_q <= owed != 2'd0;
        owed     <= owed - (owed != 2'd0) + flagged;
      end

    assign accept[c] = accept_q;
    assign pileup[c] = pileup_q;
  end

endmodule
