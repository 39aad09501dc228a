// Clock, output and check shared by the untimed model testbenches.
  reg clk = 1'b0;
  wire y;
  integer errors = 0;

  task expect(input value, input [8*24-1:0] what);
    if (y !== value) begin
      $display("FAIL %0s: Y = %b, expected %b", what, y, value);
      errors = errors + 1;
    end
  endtask

  task finish;
    begin
      if (errors == 0)
        $display("PASS");
      $finish;
    end
  endtask
