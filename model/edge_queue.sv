// Transport delay with pulse rejection

`timescale 1ps / 1fs

// An edge that would land at or before the edge still queued ahead of it
// swallows that edge, so a pulse narrower than the difference between a
// block's rise and fall delays vanishes instead of leaving the output stuck.
// The queue is kept in time order, so one process serves it by sleeping until
// its first edge. After a swallowed pulse that process wakes once for nothing.
module edge_queue #(
  parameter bit START = 1'b0
) (
  output logic out
);

  real  at [$];
  bit   level [$];
  event queued;

  function automatic void launch(real when, bit value);
    if (at.size() != 0 && when <= at[$]) begin
      void'(at.pop_back());
      void'(level.pop_back());
    end else begin
      at.push_back(when);
      level.push_back(value);
      if (at.size() == 1) -> queued;
    end
  endfunction

  // Drop every queued edge and hold a level at once
  function automatic void force_level(bit value);
    at.delete();
    level.delete();
    out = value;
  endfunction

  // Deliver an edge less than half the 1 fs time precision away at once,
  // because a delay that rounds to #0 stops the scheduler of this build.
  initial begin
    out = START;
    forever begin
      if (at.size() == 0) begin
        @(queued);
      end else if (at[0] - $realtime < 0.0005) begin
        out = level.pop_front();
        void'(at.pop_front());
      end else begin
        #(at[0] - $realtime);
      end
    end
  end

endmodule
