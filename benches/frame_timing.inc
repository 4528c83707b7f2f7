* converter frame timing
* clk falls at k*50 ns; rst_n is released between edges and the first frame
* starts tframe0 after it (reset synchroniser, settling wait, trim search)
.param tclk=50n trst=210n
.param tframe0={trst + 40n + 24*tclk}
.param tconv=1u
