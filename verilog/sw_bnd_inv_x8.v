// swarf char wrote this model from cells/sw_bnd_inv_x8.py and lib/swarf_typ_1p20V_25C.lib.
// Its delays are the Liberty's at an input slew of 0.08 ns and a load of 0.5 pF, the design load.
`timescale 1ns/1ps
`celldefine
module sw_bnd_inv_x8 (Y, A);
	output Y;
	input A;

	assign Y = ~A;

	specify
		(A => Y) = (0.220, 0.184);
	endspecify
endmodule
`endcelldefine
