Gate bias that drifted for tens of nanoseconds after an amplitude step
=======================================================================

The model bench reads each step of its stepped 2.44 GHz sweep 6 to 10 ns after the step.
On the extracted core with both gates AC-coupled through 4 pF and fed through 5 kohm from
the bias block's trim trees, the settling bench (step from small signal to the two-tone
envelope peak) put the output phasor 0.39 % below its value 40 ns later at ff_3v6_m20 and
0.44 % below at ss_3v0_m20, 6 ns after the step, and the output was still moving at the
end of the record. The gate's DC level rose by 0.5 to 0.6 mV over 40 ns and vb_main by
0.2 mV.

Cause: under drive the kit's BSIM4 model draws a mean gate current. A lone 320 um main
section at 0.35 V swing, ff models, -20 C, drew 63, 149, 256 and 329 nA at time steps of
5, 2, 1 and 0.5 ps, so at least part of it is the model's charge bookkeeping, but the
benches see it either way. It flowed through the 5 kohm feeds (22 ns with the coupling
caps and the gate) and into the trim trees, whose output impedance of about 20 kohm
against the 5.8 pF of decoupling is slower still. Scratch runs at ff_3v6_m20 split the
causes: holding vb_main and vb_aux with ideal 1 nF left 0.42 % at 6 ns, holding casg with
2 nF left 0.37 %, 500 ohm feeds alone left 0.23 % (vb then drifted instead), and 500 ohm
feeds with both held gave 0.026 %, at 3 dB less gain.

Fix: the main gate takes its bias through the input transformer's secondary, whose cold end
is a 10 pF RF return fed through 150 ohm from a buffer (ustpa_vbuf, native-pair error
amplifier and native follower). The aux gate keeps 4 pF of coupling and is fed through
1.15 kohm from a second buffer. A first cut with 1 pF of aux coupling left the aux gate at
0.78 of the main gate's swing and flattened the aux code's effect on IMD3 to 1.8 dB over
all 16 codes, so the coupling went back to 4 pF. A 620 ohm aux feed settled faster but took
1 dB of drive gain at ss, 3.0 V, 85 C with low passives.

That left casg. With a 48 ns record the settling bench read 0.037 % at ff_3v6_m20 and
0.069 % at ss_3v0_m20, but casg was still rising at the end of it (the cascode buffer's
follower, 80 uA against 88 pF), and the same deck with a 240 ns record read 0.075 % and
0.125 %, so ss_3v0_m20 missed the 0.1 % bar. The bench had taken its final value from the
last 5 periods and judged the tail over 2 ns. Doubling the buffer's own current left 20 mV
of stack headroom at ss_3v0_m20, and a 320 uA sink on casg alone lowered casg by 80 to
95 mV and took OP1dB at ss, 3.0 V, 85 C with low passives to 11.8 dBm. The bias block now
feeds the buffer 60 uA instead of 40 uA, which raises casg, and pulls 160 uA out of casg
through a cascoded sink, so the follower runs at 280 uA and casg ends 48 to 66 mV above its
earlier level. The bench now records 88 ns after the step, takes the final value from the last 10 ns
and refuses a record whose previous 10 ns differ from it by more than 0.005 %.
