# flow: calibration arithmetic too slow at the slow corner

The first pass of the logic through the stock flow mapped every adder to the kit's full-adder and half-adder cells, which the platform's synthesis does by default. The worst path ran from spacing_cal's reading through the error sum, the trim code and the step size to the moved flag. After clock tree synthesis it took 15.2 ns at the slow corner against the 12.8 ns ctl_clk period, and the flow's timing repair ended 2.9 ns short.

Each full-adder cell takes 0.9 to 1.0 ns from carry in to carry out at the slow corner, and the path held several of them in series. We left the adders to ABC by clearing ADDER_MAP_FILE in the flow's configuration, which costs about 320 more cells after synthesis. The RTL was not changed.
