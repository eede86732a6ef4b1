// Drives c2p of both case cells and prints every edge of their pads.
`timescale 1ns/10ps
module pad_follows;
	reg c2p = 1'b0;
	wire iovdd, iovss, vdd, vss;
	wire pad_dfg, pad_gc;

	rota_out2_dfg dfg (iovdd, iovss, vdd, vss, pad_dfg, c2p);
	rota_out2_gc gc (iovdd, iovss, vdd, vss, pad_gc, c2p);

	initial begin
		#20 c2p = 1'b1;
		#20 c2p = 1'b0;
		#20 $finish;
	end

	always @(pad_dfg) $display("edge rota_out2_dfg %b %0.3f", pad_dfg, $realtime);
	always @(pad_gc) $display("edge rota_out2_gc %b %0.3f", pad_gc, $realtime);
endmodule
