// a real plusarg that the testbench must be given
task automatic argument(input string name, output real value);
  if (!$value$plusargs({name, "=%f"}, value)) begin
    $display("error: +%s= not given", name);
    $fatal(1);
  end
endtask
