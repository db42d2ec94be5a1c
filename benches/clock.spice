* 125 MHz board clock through its line impedance, first rising crossing at clock_start + 50 ps

* The source is smooth and sets no breakpoints. A pulse source sets four a period, and ngspice
* restarts at a tenth of its last step after each, which cost 26 time points in a quiet period.
* The sequencer reacts to rising edges only, so one marker source puts a time point 30 ps after
* each rising crossing of vdd/2, and the decks' 3 ns maximum step puts one in every half period.
bclock clock_source 0 v={vdd/2}*(1+tanh(20*sin(2*pi*125e6*(time-{clock_start}-50p))))*(time >= {clock_start} ? 1 : 0)
rclock clock_source clk 50

* time-point marker, a bench instrument that carries no signal
vmark clock_marker 0 pwl(0 0 8n 0) r=0 td={clock_start+80p}
rmark clock_marker 0 1k
