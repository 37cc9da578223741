  task automatic write_register(logic [3:0] where, logic [7:0] value);
    @(posedge clk_ref);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(posedge clk_ref);
    we = 1'b0;
    addr = 4'd1;
  endtask

  task automatic read_register(logic [3:0] where, output logic [7:0] value);
    @(posedge clk_ref);
    addr = where;
    @(posedge clk_ref);
    value = rdata;
    addr = 4'd1;
  endtask
