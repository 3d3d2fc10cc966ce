* kite-spike time points around the sequencer's output edges, from the parameters edges_first and period
* Every edge of a pulse lies at a whole number of microseconds from its start (blank's rise, at edges_first),
* with the default width and gap: the reset's discharge ends 50 us before the first and its tail 10 us before,
* then blank, wake, az's rise and fall, cath, the gap, anod, wake's fall, dis and blank's fall. This source,
* alone on its node, puts a time point every 0.5 us from 2 us before each edge to 1 us after it, so that no
* time step across an edge exceeds the sequencer's 1 us tick. d_cosim cannot take back a step, and one that
* ngspice cuts back by more than a tick behind the sequencer is an error.
vedges edges 0 pwl(0 0 1u 1 1.5u 0 2u 1 2.5u 0 3u 1 3.5u 0 4u 1 41u 0 41.5u 1 42u 0 42.5u 1 43u 0 43.5u 1 44u 0
+ 51u 1 51.5u 0 52u 1 52.5u 0 53u 1 53.5u 0 54u 1 54.5u 0 55u 1 55.5u 0 56u 1 61u 0 61.5u 1 62u 0 62.5u 1 63u 0
+ 63.5u 1 64u 0 79u 1 79.5u 0 80u 1 80.5u 0 81u 1 81.5u 0 82u 1 82.5u 0 83u 1 83.5u 0 84u 1 141u 0 141.5u 1
+ 142u 0 142.5u 1 143u 0 143.5u 1 144u 0 161u 1 161.5u 0 162u 1 162.5u 0 163u 1 163.5u 0 164u 1 221u 0 221.5u 1
+ 222u 0 222.5u 1 223u 0 223.5u 1 224u 0 224.5u 1 225u 0 225.5u 1 226u 0 226.5u 1 227u 0 227.5u 1 228u 0
+ 228.5u 1 229u 0 246u 1 246.5u 0 247u 1 247.5u 0 248u 1 248.5u 0 249u 1 286u 0 286.5u 1 287u 0 287.5u 1 288u 0
+ 288.5u 1 289u 0 {period} 0) r=0 td={edges_first-53u}
redges edges 0 1k
