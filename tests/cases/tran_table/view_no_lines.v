// Test case for tests/test_tran_table.py (a function table_ms with no table line), in the table format of the
// behavioural view views/verilog/rhogate_k4.v; written by write_cases.py
module rhogate_k4_case;

function real table_ms;
  input [3:0] code;
  begin
    case (code)
      default: table_ms = 0.0;
    endcase
  end
endfunction

endmodule
