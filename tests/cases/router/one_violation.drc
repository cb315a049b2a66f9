violation type: Metal Spacing
	srcs: net:select1[0]
	bbox = (17.3950, 27.6200) - (17.4200, 27.8650) on Layer Metal2
