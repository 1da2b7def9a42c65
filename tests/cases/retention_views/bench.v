// ----------------------------------------------------------------------
// bench.v               Control sequences of the retention flip-flop
// ----------------------------------------------------------------------
`timescale 1ns / 1ps
module bench;
  reg D = 0, CK = 0, SAVE = 0, RESTORE = 0;
  wire Q;
  integer level;

  HVRETDFF_X1 dut (.D(D), .CK(CK), .SAVE(SAVE), .RESTORE(RESTORE), .Q(Q));

  task load(input value);
    begin
      D = value;
      #5 CK = 1;
      #5 CK = 0;
      #5;
    end
  endtask

  task save;
    begin
      SAVE = 1;
      #5 SAVE = 0;
      #5;
    end
  endtask

  task restore;
    begin
      RESTORE = 1;
      #5 RESTORE = 0;
      #5;
    end
  endtask

  initial begin
    for (level = 0; level < 2; level = level + 1) begin
      // store, save, load the other level, restore with CK low
      load(level);
      save;
      load(!level);
      $display("loaded_%0d %b", level, Q);
      #50;
      $display("unrestored_%0d %b", level, Q);
      restore;
      $display("restored_%0d %b", level, Q);
      load(!level);
      $display("reloaded_%0d %b", level, Q);

      // SAVE held high through clock edges
      load(!level);
      SAVE = 1;
      D = level;
      #5 CK = 1;
      #5 SAVE = 0;
      #5 CK = 0;
      load(!level);
      restore;
      $display("followed_%0d %b", level, Q);
    end
  end
endmodule
