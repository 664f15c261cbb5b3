# The fault quad_nx1 on the mixer's schematic

The fault patch `tests/faults/quad_nx1.patch` shrinks the quad device XQ3 of the gilbert from Nx=2 to
Nx=1 on the same pitch. It was applied to a copy of the tree at commit d763bc9, and both trees ran

```
signoff sim signoff/mixif.toml mixconv --schematic
signoff sim signoff/mixif.toml mixp1db --schematic
```

at the five locked corners. The table is written by hand from the figures that the two post scripts
printed (`build/signoff/mixif.sim.mixconv/spec/mixconv/CORNER/post.log` and the same for mixp1db).

| corner | gain clean (dB) | gain quad_nx1 (dB) | change (dB) | P1dB clean (dBm) | P1dB quad_nx1 (dBm) | DC clean (mV) | DC quad_nx1 (mV) |
|---|---|---|---|---|---|---|---|
| typ | 2.527 | 2.298 | -0.229 | 1.08 | 0.50 | 0.0002 | 157.1 |
| slow_cold | 2.630 | 2.335 | -0.295 | 1.11 | 0.35 | 0.0003 | 178.7 |
| slow_hot | 1.835 | 1.516 | -0.318 | 0.63 | -0.06 | 0.0002 | 173.3 |
| fast_cold | 3.011 | 2.856 | -0.155 | 1.13 | 0.73 | 0.0003 | 135.1 |
| fast_hot | 2.036 | 1.835 | -0.201 | 0.88 | 0.46 | 0.0002 | 138.2 |

The shrunk device carries the whole current of its side, about 3 mA, in one emitter at the LO's peaks,
where the card's own range ends, so its V_BE stands several tens of mV above its partner's. With 0.22 V
of LO at each base, that moves both zero crossings of XQ3 against XQ4 by a few ps of the 175 ps period,
and the side's current is split unevenly in time. The result is a DC offset across the loads far larger
than the 21 mV that the plan's earlier probe (four Nx=2 units a side) found, and a loss of 0.16 to 0.32 dB
of conversion gain.

- `quad_nx1` names the row `mixer_conv_gain`, whose limit is -0.5 dB. The patched mixer still gives
  1.52 dB or more, so the fault is not caught and stays a listed miss. The design is not weakened to
  catch it.
- `quad_nx1_offset` names `mixer_out_dc`, whose limit is 7.5 mV, and the patched mixer puts 135 to 179
  mV there at every corner.
- `mixer_p1db` (-15 dBm or more) moves by 0.4 to 0.8 dB and is not caught either.
- `quad_nx1_centroid` runs `make check-layout` on the patched layout, where the emitters of XQ3 and XQ5
  no longer share a centroid with those of XQ4 and XQ6.
