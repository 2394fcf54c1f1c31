violation type: Short
	srcs: net:CLK net:VGND
Number of violations = 1
