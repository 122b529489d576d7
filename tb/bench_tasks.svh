// Testbench checks and bus tasks

// Record a failed check. The including module declares failures and reasons, and the bus
// tasks drive its clk_logic, addr, wdata, write and rdata.
task automatic check(input bit ok, input string what);
    if (!ok) begin
        failures = failures + 1;
        if (reasons == "") reasons = what;
        else reasons = {reasons, ", ", what};
        $display("  check failed: %s", what);
    end
endtask

// Register bus
task automatic write_register(input logic [7:0] address, input logic [15:0] data);
    @(negedge clk_logic);
    addr  = address;
    wdata = data;
    write = 1'b1;
    @(negedge clk_logic);
    write = 1'b0;
endtask

task automatic read_register(input logic [7:0] address, output logic [15:0] data);
    @(negedge clk_logic);
    addr = address;
    @(negedge clk_logic);
    data = rdata;
endtask
