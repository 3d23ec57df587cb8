// Test case for tests/test_tran_table.py (the stand-in's table, 30 mS + c 0.5 mS), in the table format of the
// behavioural view views/verilog/rhogate_k4.v; written by write_cases.py
module rhogate_k4_case;

function real table_ms;
  input [3:0] code;
  begin
    case (code)
      4'd0: table_ms = 30.0000;
      4'd1: table_ms = 30.5000;
      4'd2: table_ms = 31.0000;
      4'd3: table_ms = 31.5000;
      4'd4: table_ms = 32.0000;
      4'd5: table_ms = 32.5000;
      4'd6: table_ms = 33.0000;
      4'd7: table_ms = 33.5000;
      4'd8: table_ms = 34.0000;
      4'd9: table_ms = 34.5000;
      4'd10: table_ms = 35.0000;
      4'd11: table_ms = 35.5000;
      4'd12: table_ms = 36.0000;
      4'd13: table_ms = 36.5000;
      4'd14: table_ms = 37.0000;
      4'd15: table_ms = 37.5000;
      default: table_ms = 0.0;
    endcase
  end
endfunction

endmodule
