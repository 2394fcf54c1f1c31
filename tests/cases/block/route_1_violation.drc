violation type: Short
	srcs: net:CLK net:VGND
	bbox = (24.5400, 6.9000) - (24.6800, 7.3800) on Layer met1
