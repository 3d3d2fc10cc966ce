* kite-spike time points around the sequencer's output edges, from the parameters edges_first and period
* Every edge of a pulse lies at a whole number of microseconds from its start (wake's rise, at edges_first),
* with the default width and gap: the reset's discharge 40 us before the first, then wake, blank, cath, the
* gap, anod, wake's fall, dis and blank's fall. This source, alone on its node, puts a time point every 0.5 us
* from 2 us before each edge to 1 us after it, so that no time step across an edge exceeds the sequencer's
* 1 us tick. d_cosim cannot take back a step, and one that ngspice cuts back by more than a tick behind the
* sequencer is an error.
vedges edges 0 pwl(0 0 1u 1 1.5u 0 2u 1 2.5u 0 3u 1 3.5u 0 4u 1 41u 0 41.5u 1 42u 0 42.5u 1 43u 0 43.5u 1
+ 44u 0 51u 1 51.5u 0 52u 1 52.5u 0 53u 1 53.5u 0 54u 1 61u 0 61.5u 1 62u 0 62.5u 1 63u 0 63.5u 1 64u 0 121u 1
+ 121.5u 0 122u 1 122.5u 0 123u 1 123.5u 0 124u 1 141u 0 141.5u 1 142u 0 142.5u 1 143u 0 143.5u 1 144u 0
+ 201u 1 201.5u 0 202u 1 202.5u 0 203u 1 203.5u 0 204u 1 204.5u 0 205u 1 205.5u 0 206u 1 206.5u 0 207u 1
+ 207.5u 0 208u 1 208.5u 0 209u 1 226u 0 226.5u 1 227u 0 227.5u 1 228u 0 228.5u 1 229u 0 266u 1 266.5u 0
+ 267u 1 267.5u 0 268u 1 268.5u 0 269u 1 {period} 0) r=0 td={edges_first-43u}
redges edges 0 1k
