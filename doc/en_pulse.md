# Search with a short en-low pulse

The macro and kosvel_ctrl share one en pin. While en is low the detector pulls both hold nodes to vdd, so the flag falls at once. The controller samples en on the falling clock edge, so an en-low pulse shorter than a clock can fall between two samples. en low therefore clears the controller's en synchroniser asynchronously, and every en-low pulse restarts the 7-clock wait from the held code.

`make en-pulse` runs the trim's bank pick at tail code 4 and then the transistor search with en low from 310 to 325 ns, between the falling clock edges at 301.6 and 332.8 ns. The code moves from 0 to 1 at 286 ns, and the sample at 332.8 ns feeds the decision on code 1. The core is the merged extraction of the drawn layout, and the other blocks are schematics, at typical.

| Controller | Search ends at | done at | Tail code | Amplitude at the code | LO at the divider |
|---|---|---|---|---|---|
| rtl/kosvel_ctrl.sv of commit d4513d0 | code 1 | 567.7 ns | 1 | 0.782 Vpp (verify run, typical) | 0.544 Vpp |
| the earlier controller, en sampled only | code 2 | 473.9 ns | 2 | about 0.90 Vpp | 0.666 Vpp |

With the pulse the search ends where the same search without it ends in CI (code 1 at bank 12), six clocks later, because the wait starts again after en returns. The row for the earlier controller was run from a copy of the working tree with the earlier RTL given the new test inputs as unused ports, and with an intermediate buffer that does not take part in the search. Its amplitude at code 2 is the review's figure for the same case, not a figure of this run.

The logic bench holds the same case around the model ("en-low pulse shorter than a clock mid-search"). On the earlier RTL that case ends at code 3 where code 2 is expected, and on the present RTL it passes. tests/logic/tb_kosvel_ctrl.sv adds pulses of 5 and 20 ns in Icarus.
