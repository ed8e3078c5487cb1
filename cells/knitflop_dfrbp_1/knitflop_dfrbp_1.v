// knitflop_dfrbp_1 functional model

// type: dfrbp
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   module name      : knitflop_dfrbp_1
//   cell_description : Posedge D flip-flop with low-active reset, outputs Q and Q_N,
//                      DICE master and slave with C-element outputs
//*****************************************************************

module knitflop_dfrbp_1 (CLK, D, RESET_B, Q, Q_N);

	input CLK, D, RESET_B;
	output Q, Q_N;
	reg notifier;

	// Function
	wire int_fwire_IQ;

	knitflop_udp_dff_reset (int_fwire_IQ, CLK, D, RESET_B, notifier);
	buf (Q, int_fwire_IQ);
	not (Q_N, int_fwire_IQ);

	// Timing
	specify
		(negedge RESET_B => (Q : 1'b0)) = (0.0, 0.0);
		(posedge CLK => (Q : D)) = (0.0, 0.0);
		(negedge RESET_B => (Q_N : 1'b0)) = (0.0, 0.0);
		(posedge CLK => (Q_N : D)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine

// Rising-edge register with active-low asynchronous reset
primitive knitflop_udp_dff_reset (q, clock, data, reset_b, notifier);
	output q;
	reg q;
	input clock, data, reset_b, notifier;

	table
	//	clock	data	reset_b	notifier	: q	: q+
		?	?	0	?		: ?	: 0;
		?	?	x	?		: 0	: 0;
		r	0	?	?		: ?	: 0;
		r	1	1	?		: ?	: 1;
		p	0	?	?		: 0	: 0;
		p	1	1	?		: 1	: 1;
		n	?	?	?		: ?	: -;
		?	*	?	?		: ?	: -;
		?	?	(?1)	?		: ?	: -;
		?	?	?	*		: ?	: x;
	endtable
endprimitive
