# Router

## Design

`wrasse.route` joins the labelled pins of placed primitives on a grid of tracks on Metal1 to Metal4. Metal1 and Metal3 carry horizontal tracks, Metal2 and Metal4 vertical ones. A via sits only where two tracks cross. You give the router the placed instances, the top cell's own shapes (such as an outer substrate ring) and a list of nets, each with its pins as (instance, label) pairs or top-level ports.

| Figure | Value | Source |
|---|---|---|
| Narrow wire | 300 nm | a 190 nm cut with 50 nm of enclosure on both sides, plus margin |
| Minimum track pitch | 510 nm | the wire plus the 210 nm spacing of Metal2 to Metal4 (`Mn_b`) |
| Wide-line spacing | 220 nm on Metal1, 240 nm on Metal2 to Metal4 | `M1_e`, `Mn_e` above 300 and 390 nm of width |
| Long wide-line spacing | 600 nm | `M1_f`, `Mn_f` above 10 um of width |

Every value except the wire width is read from the kit's rule values by `wrasse.route.rules`.

### Tracks

Tracks are not uniform. The router first lays a track through the centre line of every pin strip, taking the narrowest strips first. A strip wide enough for a cut away from its centre may take any track that still holds the cut. A strip with no room for a track at the pitch from the ones kept is dropped, and its pin must then reach the grid at another crossing. Ports come last and move to the nearest track. Fill tracks share out each remaining gap at no less than the pitch.

Placement matters here. Pins of neighbouring cells whose strips lie less than a pitch apart across the routing direction can't both get a track, so place cells so that their buses line up or stand at least a pitch apart. `route_demo` places its pair so that its buses share the mirror's 800 nm bus pitch.

### Spacing

A node of a net may not come within the spacing rule of any placed shape of another owner, and the router takes the wide-line spacing for every placed shape, since the primitives' buses are wider than 390 nm. A net may overlap its own pin, never just miss it. A wide net keeps the tracks beside it free of other nets for as far as its spacing needs. A via landing with no wire on its layer is one node box of at least 300 by 510 nm, or 0.153 um2, just over the 0.144 um2 minimum area of Metal2 to Metal4, so the pitch must never shrink. Once a net is routed, each net's shapes are closed over gaps under the notch rule, which joins wide wires of one net on neighbouring tracks. Narrow wires never come that close, so they never merge into a wide shape.

### Shielding

A shielded net takes only tracks whose neighbours on both sides are free. After it is routed, the router fills both neighbouring tracks of every straight run with ground wire, then joins each end of every shield piece to the substrate ring by its own path. The ground net must list the ring as a pin.

### Order and failure

Shielded nets go first, then wide ones, then the rest by their spread. Wire over another net's access point costs four times as much, so that nets leave each other's pins free. When a net fails, the router moves it to the front and starts again, up to 12 orders. A net that still fails, an unknown pin or instance, two placed cells whose metal overlaps, a track pitch under the kit's, and a shielded net with no ground ring each stop the router with a `RouteError` that names the net or the cells. The router draws nothing until every net is routed, and `layout/route_demo.py` deletes the old GDS before it starts, so a failed run leaves no layout.

## Routed test cell

`route_demo` is a five-transistor amplifier with two spare mirror outputs. `mirror_p_s` biases the pair from `ibias`, `pair_cc_s` is the input pair and `mirror_n_s` is its load. The cell sits inside an outer substrate ring, and its ports are Metal3 stubs 2 um beyond that ring.

| Port | Net |
|---|---|
| `vdd` | supply, sources and n-well rings of the PMOS cells, 1 um wide |
| `gnd` | ground, the NMOS mirror's source and ring and the outer ring, 1 um wide |
| `ibias` | bias current into the PMOS mirror's diode |
| `bias_out` | first output of the PMOS mirror |
| `inp` | gate of pair device A, shielded |
| `inn` | gate of pair device B |
| `out` | drain of pair device B and first output of the NMOS mirror, 600 nm wide |
| `sink` | second output of the NMOS mirror |

`layout/route_demo.py` draws it with `make route`, and `python3 -m wrasse.netlist` writes its schematic, with the three primitives as subcircuits, to `cells/route_demo.spice`.

## Results

The run `signoff run signoff/primitives.toml` of this release passed drc, lvs and pex on `route_demo`: 8 devices and 8 ports match, 2863 um2. The same run's `faults` check caught `router_spacing`, a planted router that takes half of every spacing rule, through the kit's DRC deck on `route_demo` (see `doc/design_review.rst`). `make check-layout` passes on `route_demo`, since routing leaves every primitive's ring, dummies and centroids as they were.

| Figure of `route_demo` | Value |
|---|---|
| Grid | 167 by 66 crossings on 4 layers |
| Nets | 10 |
| Vias between routing layers | 55 |
| Cuts onto pins | 31 |
| Shield pieces | 6, each tied to the ring at both ends |
| Router run time | 2.9 to 9.7 s of processor time |

The run time is the range that `make route` printed in the runs made while this release was built, on the 8-core machine that CI ran on. It varies by a factor of three from run to run. `tests/test_router.py` routes small cases from `tests/cases/route_cases.py` (a straight net, a net that changes layers, two crossing nets, a shielded net, a walled-in net, an unknown pin and instance, and overlapping cells) and draws `route_demo` once.
