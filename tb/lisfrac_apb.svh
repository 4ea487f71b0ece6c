// APB master tasks of the testbenches, in the scope of their clk, psel, penable, pwrite,
// paddr, pwdata and prdata.

task automatic apb_write(input logic [7:0] address, input logic [15:0] data);
    @(posedge clk);
    #1 psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data; penable = 1'b0;
    @(posedge clk);
    #1 penable = 1'b1;
    @(posedge clk);
    #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
endtask

task automatic apb_read(input logic [7:0] address, output logic [15:0] data);
    @(posedge clk);
    #1 psel = 1'b1; pwrite = 1'b0; paddr = address; penable = 1'b0;
    @(posedge clk);
    #1 penable = 1'b1;
    #7 data = prdata;
    @(posedge clk);
    #1 psel = 1'b0; penable = 1'b0;
endtask
