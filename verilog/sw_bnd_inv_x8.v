// Double-height BiNMOS inverter, eight times the kit's unit drive.
`timescale 1ns/10ps
`celldefine
module sw_bnd_inv_x8 (Y, A);
	output Y;
	input A;

	not (Y, A);
endmodule
`endcelldefine
