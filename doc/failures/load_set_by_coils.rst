Load set by coils
=================

The low-pass L-match sets the drain load by its shunt MIM, so the load moves from 16.5 ohm at cap
wcs to 19.5 ohm at cap bcs (``match`` at tt). With the compensated bias the array's DC current is
nearly flat over the corners, and then the crossing of slow transistors with bcs MIMs
(ss_hot_bcs) takes the largest drain swing at the lowest cascode supply. Three networks that hold
the load within 3% over the MIM corners were tried. None was kept, because each gave less output
power than the L-match at the same drain headroom.

The AC figures are from the ``match`` bench with the MIMs stepped through wcs, typ and bcs, with
the array at the named corner. The transient figures are from a code-63 probe on scratch copies of
the project (``tx.sp`` with the word held at 63 from reset, 36 ns, the last eight cycles read,
extracted array), with the compensated bias of ``doc/output_stage.rst`` at the pmos mirror ratio
named in each case. None of these copies is committed.

Attempt 1: high-pass L-match
----------------------------

A 3.68 pF series cap_cmim from the drain and a 3.15 nH shunt coil at rfout, with a 1.15 nH
choke. The coil sets the ratio, and the series MIM only cancels its reactance.

- AC at tt, ss_cold and ff_hot: 15.0 to 15.6 ohm, spread 1.9 to 2.7%, loss 1.12 to 1.14 dB,
  Z(2f0) and Z(3f0) as before.
- Transient, mirror 5:20: 12.97 dBm at tt with 0.97 V of drain fundamental, 12.99 dBm at ss_hot
  with a drain minimum of 0.466 V, and 12.13 dBm at ff_hot_low, where the DC current fell to
  35.0 mA against 38.6 mA with the L-match.
- A 17 ohm version (3.6 nH shunt coil, 3.3 pF) gave 13.22 dBm at ss_hot with the drain minimum
  at 0.397 V.

The loss from the drain, read against ground in the transient, was 1.49 to 1.57 dB against
1.12 dB in the AC bench. A probe of each element's power at tt showed 2.35 mW of the fundamental
going into the vss node: the load current returns through the 0.25 nH vss bond wire, and with
the output leading the drain by 44 degrees the bounce (63 mV at f0) adds to the swing that the
drain must carry. At a settled drain minimum of 0.58 V at ss this network gives about 1.3 dB
less than the L-match.

Attempt 2: low-pass L-match with an offset series reactance
-----------------------------------------------------------

A 2.0 nH choke, 2.13 nH series coil, 3.25 pF shunt cap_cmim and 52 pF DC block, chosen by a
search over the AC bench for the best output power at the worst MIM corner with the drain at its
headroom line. The series reactance is offset from the shunt branch's, so that the change of the
L-match's ratio with the MIM is cancelled by the change of the reactance left at the drain.

- AC: 12.3 to 13.2 ohm, spread at most 3.0%, loss 1.20 dB at cap bcs but 1.51 dB at cap wcs.
- Transient, mirror 5:22: 11.02 dBm at ss_hot, 13.33 dBm at tt, 12.81 dBm at ff_hot_low.

At ss_hot the DC current fell to 34.0 mA against 41.9 mA with the L-match and the same bias. The
switch gates peaked at 1.016 V against 1.107 V, because the pulse net's falling edge came about
16 ps earlier. The output lags the drain by 86 degrees here against 51 degrees for the L-match,
which moves the vss bounce against the pulse generator's edges. This was seen, not analysed
further.

Attempt 3: T-match
------------------

A 2.78 pF series cap_cmim from the drain, a 4.47 nH shunt coil and a 2.43 nH series coil to
rfout, with a 1.1 nH choke. Both coils set the ratio.

- AC: 13.1 to 13.9 ohm, spread 1.3 to 1.9%, loss 1.36 to 1.37 dB.
- Transient, mirror 5:22: 13.33 dBm at ss_hot with a drain minimum of 0.492 V, 12.49 dBm at
  ff_hot_low with 0.527 V, and 13.23 dBm at tt. The transient loss was 1.71 to 1.73 dB.

Held at the drain minimum that the step rows need (about 0.56 V at ss and 0.52 V at ff_hot_low),
it gives at most about 12.6 dBm.

Result
------

The low-pass L-match stays. Its 18% load spread is listed in ``signoff/pending`` (row
load_spread), with the crossing ss_hot_bcs, where the drain minimum falls to about 0.48 V
settled (``make crossed``). A network whose output phase and vss return match the L-match's
while its ratio is set by coils would remove it.
