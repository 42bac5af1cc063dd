# comparator: window comparator and decision scheme

`comparator` tells the calibration state machine whether the residual current of the pixel node lies above, inside or below the window of the search. It judges the change of the integrator output since the reset was released (correlated double sampling), with an auto-zeroed preamplifier, and it forms the window in charge: a replica of the window edge is integrated through the pixel node over the same time as the residual. The window therefore follows `Ci`, the fraction k of the pixel current that reaches `Ci`, and the amplifier's offset and reset step cancel in the difference.

The cell is built on its schematic only. It has no layout yet, so its rows stand in `signoff/pending` (`brief:layout:comparator` and `frontend:spec:comparator_*`).

## Ports

| port | direction | description |
|---|---|---|
| `in` | in | integrator output `out` of `ctia` |
| `pixel` | out | replica current, tied to the pixel node |
| `upper`, `lower` | in | edge select, asserted high, one at a time, held from the start of the reset to the decision |
| `sample` | in | asserted high during the reset: auto-zero and track; its falling edge stores `in` |
| `clk` | in | decides on its rising edge |
| `above`, `below` | out | latched results, valid until the next rising edge of `clk` |
| `iref` | in | 10 uA into the pin from a precision reference, as for `dac7` |
| `vdd`, `vss` | supply | 1.8 V and ground |

## Sign convention

The residual I_r is the net current into the pixel node from the bolometer, the reference resistor and `dac7`. A current into the pixel node drives `out` down, and sourcing DAC current (`code6` high) drives `out` down too.

| case | current into the pixel node | `out` during the integration | comparator result | state machine |
|---|---|---|---|---|
| residual above the window | I_r > +w | falls faster than the upper replica lets it rise | `above` asserted on an upper decision | lower the code by one (less source, more sink) |
| residual below the window | I_r < −w | rises faster than the lower replica lets it fall | `below` asserted on a lower decision | raise the code by one |
| residual inside | −w < I_r < +w | neither result asserted on the tested edges | — | search ends |
| `upper` asserted | replica sinks w from the node | rises by w × k × N × 250 ns / `Ci` | tests I_r > +w | |
| `lower` asserted | replica sources w into the node | falls by the same amount | tests I_r < −w | |
| DAC code +n | DAC sources n × LSB | falls | | |
| DAC code −n | DAC sinks n × LSB | rises | | |

## Decision scheme

A decision is one reset of 250 ns followed by one integration of N × 250 ns, and it tests one window edge. `above` is the AND of `upper` and a falling `out`, and `below` is the AND of `lower` and a rising `out`, so each output is exact on the edge it tests and deasserted on the other.

One edge per decision is enough for every step of the search. After a step down from a code that read above, the new residual is I_r − s > w − s, and because the largest step s satisfies s/2 + d ≤ w, it stays above −w + 2d. The lower edge cannot be crossed by that step, so only the upper edge is tested again, and the same holds for the lower edge after a step up. After the state machine loads a code, it tests the upper edge, then the lower edge if `above` was not asserted. The search then steps and tests the edge in the direction of travel. A code counts as inside only when both edges have been tested at that code and neither result was asserted, because a noisy decision that reads above by mistake would otherwise let the next code, under −0.5 LSB, pass on its upper edge alone (design review, DR-42). This costs one more decision a pixel.

### Timing

Every instant lies on the 250 ns grid of the testbench's trnoise sources (design review, DR-13), with t0 the rising edge of `clk` that ends the previous decision.

| time | signal | action |
|---|---|---|
| t0 | `clk` rises | the previous decision is latched into `above` and `below` |
| t0 + 10 ns | `code`, `upper`, `lower` | the new code and edge select are applied |
| t0 + 10 ns | `rst`, `sample` | reset and auto-zero start |
| t0 + 200 ns | `rst` falls | the integrator is released, its reset step lands on `out` |
| t0 + 250 ns | `sample` falls | `in` is stored 50 ns after the release, the integration starts |
| t0 + 250 ns + N × 250 ns | `clk` rises | the decision, and t0 of the next one |

The period of one decision is (N + 1) × 250 ns. The code and the edge select change inside the reset, so the switching charge of `dac7` and the replica is cleared with `Ci`. The 50 ns between the release and the store let the integrator settle from a saturated previous decision, whose tail double sampling would not cancel (DR-44).

### Window edge

The edge w lies halfway between s/2 + d and 0.5 − d in nominal LSB (16 uA / 63), where s is each side's largest-step bound and d is the decision allowance of `aardvark-sizer size dac7`. With s = 0.99273 and d = 0.00182 the two ends meet, so w = 0.49818 LSB (126.52 nA) and the whole decision error must stay within d (0.461 nA). The error is split in two halves. The static edge error (replica ratio, residual offset after auto-zero, charge injection, kickback) is held to d/2 by the rows `comparator_edge_error` and `comparator_edge_error_mismatch`, and the noise takes the other half at two sigma.

## Noise

`aardvark-sizer noise` sizes the testbench's noise sources from `.noise` of the schematic channel (see [noise](noise.md)). No count meets the noise share of d: the amplifier's flicker noise through 2/R holds the decision noise at 0.62 nA rms at N = 1024 and 0.55 nA at N = 4096, against 0.115 nA (design review, DR-39). The count of the scheme is therefore not settled, and one decision at N = 1024 takes 40 s on one core (doc/budget.md, CI cost of the calibration, DR-41).

## Status

The cell is not finished. `aardvark_sizer/templates/comparator.spice.j2` and `aardvark-sizer size comparator` (`aardvark_sizer/comparator.py`) hold the replica, the three auto-zeroed stages and the flip-flops, but `sizes/comparator.json` is not written, so `make netlists` does not render the cell yet. The replica, measured by operating points with `pixel` at 0.9 V, misses its budget of 0.23 nA:

| corner | sink error (nA) | source error (nA) |
|---|---|---|
| tt | −0.24 | −0.42 |
| ff, 85 °C | −0.28 | −0.41 |
| sf | −0.23 | −0.43 |
| fs | −0.25 | −0.45 |

Strings shorter than about 40 units do not act as one long device in the kit's models (a string of 5 units is 0.22 % off, one of 40 units −1.92 %), so the sizer asks for 40 units or more. The sink error is the same at every corner and a count trim would remove it. The source loses a further 0.15 % because its output drain sits away from its diode's drain, and it leaves saturation at fs with `pixel` at 0.95 V, so it needs a cascode. The charge in the first 250 ns after a select change is 3 % to 5 % off the settled charge, and the operating point at ss and −40 °C did not converge. The tests that need the sizes are listed misses in tests/test_comparator.py. The testbench `comparator_decision` is not written, and its rows stand in `signoff/pending`.
