// Icarus bench of the tree CLA + comparator blocks (ixant12_cla<n>cmp) on the cells'
// Verilog models (lib/ixant12.v, zero delay: iverilog without -gspecify).
// Compile: iverilog -g2005 -DDUT=ixant12_cla8cmp -DN=8 tb_cla.v <netlist> lib/ixant12.v
// Run:     vvp a.out +hold=<cycles> +sample=<half-cycles> (+vectors=<file> | +exhaustive)
//
// Clocks (period 10 ns): CLK high from 10k + 0.1 to 10k + 4.9 ns, CLKB high from
// 10k + 5.1 to 10k + 9.9 ns, so that no two adjacent stages are transparent in the
// same time step (zero-delay latches on complementary edges would race).
// Vector v is applied at t_v = 10 * hold * v ns (both clocks low) and held `hold`
// cycles; the pg stage first evaluates it at t_v + 0.1 ns.  S and COUT are printed
// as they stand at t_v + 5 * sample - 0.01 ns (`sample` half-cycles after that first
// edge: the value the sum stage holds then), EQ at t_v + 4.99 ns (after the one CLK
// phase the comparator evaluates in).
// Vector file: one vector per line, "A B CIN CA CB" in hex; +exhaustive: every
// {A, B, CIN} in counting order (A the high bits), CA = A[3:0], CB = B[3:0].
// Output: "S v A B CIN S COUT", "E v CA CB EQ" (hex), then "DONE <vectors>".
`timescale 1ns / 1ps
`default_nettype none
module tb;
  localparam MAXV = 1 << 17;
  reg CLK = 0, CLKB = 0;
  reg [`N-1:0] A = 0, B = 0;
  reg CIN = 0;
  reg [3:0] CA = 0, CB = 0;
  wire [`N-1:0] S;
  wire COUT, EQ;
  `DUT dut (.CLK(CLK), .CLKB(CLKB), .A(A), .B(B), .CIN(CIN), .S(S), .COUT(COUT),
            .CA(CA), .CB(CB), .EQ(EQ));

  reg [`N-1:0] va [0:MAXV-1];
  reg [`N-1:0] vb [0:MAXV-1];
  reg          vc [0:MAXV-1];
  reg [3:0]    vca [0:MAXV-1];
  reg [3:0]    vcb [0:MAXV-1];
  integer nv, hold, sample, fd, r, v, k;
  reg [1023:0] path;

  always begin
    #0.1 CLK = 1; #4.8 CLK = 0; #0.2 CLKB = 1; #4.8 CLKB = 0; #0.1;
  end

  initial begin
    if (!$value$plusargs("hold=%d", hold) || !$value$plusargs("sample=%d", sample)) begin
      $display("ERROR +hold and +sample are required"); $finish;
    end
    nv = 0;
    if ($test$plusargs("exhaustive")) begin
      for (k = 0; k < (1 << (2 * `N + 1)) && k < MAXV; k = k + 1) begin
        {va[k], vb[k], vc[k]} = k;
        vca[k] = va[k][3:0]; vcb[k] = vb[k][3:0];
      end
      nv = k;
    end else if ($value$plusargs("vectors=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) begin $display("ERROR cannot open the vector file"); $finish; end
      r = 5;
      while (r == 5 && nv < MAXV) begin
        r = $fscanf(fd, "%h %h %h %h %h\n", va[nv], vb[nv], vc[nv], vca[nv], vcb[nv]);
        if (r == 5) nv = nv + 1;
      end
      if (r != -1) begin   // -1: end of file; anything else is a short line or too many lines
        $display("ERROR vector file: line %0d is not A B CIN CA CB (or more than %0d lines)", nv + 1, MAXV);
        $finish;
      end
      $fclose(fd);
    end else begin
      $display("ERROR +vectors=<file> or +exhaustive is required"); $finish;
    end
    fork
      for (v = 0; v < nv; v = v + 1) begin : drive
        #(10.0 * hold * v - $realtime);
        A = va[v]; B = vb[v]; CIN = vc[v]; CA = vca[v]; CB = vcb[v];
      end
      begin : sum_samples
        integer s;
        for (s = 0; s < nv; s = s + 1) begin
          #(10.0 * hold * s + 5.0 * sample - 0.01 - $realtime);
          $display("S %0d %h %h %h %h %h", s, va[s], vb[s], vc[s], S, COUT);
        end
      end
      begin : eq_samples
        integer e;
        for (e = 0; e < nv; e = e + 1) begin
          #(10.0 * hold * e + 4.99 - $realtime);
          $display("E %0d %h %h %h", e, vca[e], vcb[e], EQ);
        end
      end
    join
    $display("DONE %0d", nv);
    $finish;
  end
endmodule
`default_nettype wire
