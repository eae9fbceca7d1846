// dactap register port tasks, shared by the logic testbenches
// The including bench declares ck4, addr, wdata, we, rdata, ADDR_STATUS and REGISTER_SETTLE.

  // write on a ck4 edge, then leave the port on STATUS
  task automatic write_register(input logic [1:0] address, input logic [7:0] value);
    @(negedge ck4);
    addr  = address;
    wdata = value;
    we    = 1'b1;
    @(negedge ck4);
    we    = 1'b0;
    addr  = ADDR_STATUS;
    #(REGISTER_SETTLE);
  endtask

  // read combinationally
  task automatic read_register(input logic [1:0] address, output logic [7:0] value);
    addr = address;
    #(REGISTER_SETTLE);
    value = rdata;
    addr = ADDR_STATUS;
    #(REGISTER_SETTLE);
  endtask
