Model of errors and noise
=========================

``gumra/model.py`` is a harmonic-balance model of the output stage, written in numpy and scipy. It
carries what the transistors cannot in CI time: the carrier at every code, the DNL of the carrier
under mismatch, the supply sensitivity, and long polar records. Its parameters are fitted at each
corner, and for each mismatch sample, from block simulations that the same bench runs through the
corner's header and the extracted array (``gumra/modelbench.py``, decks in ``benches/model/``). No
bench reads another bench's results.

Equations
---------

The drain is solved for one carrier period on 256 points with its dc level and harmonics 1 to 5:

.. math::

   V_k = -Z_k I_k \quad (k = 1 \ldots 5), \qquad V_0 = V_{open} - R_{dc} I_0

where :math:`Z_k` is the drain network seen from the drain against the chip's vss (array
excluded), :math:`V_{open}` and :math:`R_{dc}` its dc line, and :math:`I` the array current with the
displacement current of the drain charge :math:`Q(v)`:

.. math::

   i(t) = \left[\sum_{c \in on} i_c(t) \left(1 + n_{off} \, o\right) + s(t)\, \Delta i_B(t)\right]
          \frac{\tanh(v/V_k)(1 + \lambda v)}{\tanh(V_{fit}/V_k)(1 + \lambda V_{fit})} + \frac{dQ(v)}{dt}

The rail bounce :math:`B = -T I_1` at f0 is solved with the drain. The load voltage is
:math:`H V_1`, with :math:`H` the network's transfer to the 50 ohm load. The parts are fitted as
follows.

.. list-table::
   :header-rows: 1

   * - Term
     - Block simulation (deck)
     - Fit
   * - :math:`i_c(t)`, each cell
     - pulse generator, ten drivers and the array at code 63, ideal supplies, drain held at vcasc
       (first transient of ``cells.sp``); each switch gate against its cell's dc gate sweep
       (``array_dc.sp``)
     - quasi-static current of each gate, carried to the measured drain current by one complex
       response per harmonic up to 12; a harmonic above the third whose quasi-static sum is under
       0.1% of its dc value sits at a null of the pulse spectrum and gets none
   * - :math:`o`, occupancy
     - cell 3 alone (second transient of ``cells.sp``)
     - change of its harmonics per unit off, taken as linear in the units off; a harmonic that the
       cells' response dropped gets none
   * - :math:`\Delta i_B`, rail bounce
     - the cells with every rail moved by 50 mV at f0, at two phases a quarter period apart (third
       and fourth transients of ``cells.sp``)
     - linear response to :math:`B` and its conjugate, shared by the cells' dc currents
   * - :math:`V_k, \lambda`
     - every cell on, drain swept 0.02 to 3.4 V (``array_dc.sp``)
     - least squares
   * - :math:`Q(v)`
     - switches off, drain capacitance at f0 from 0.1 to 3.4 V (``drain_c.sp``)
     - integral of the table
   * - :math:`Z_k, H, T, V_{open}, R_{dc}`
     - AC of the top level's own gumra_match instance with the bench supplies and load, and a dc
       sweep (``network.sp``)
     - read directly

The bounce term matters. The rails move by about 50 to 85 mV at f0 at code 63 against the board
ground that the clocks are driven from, and that moves the pulse edges. Without it the model was
0.64 dB and 7 degrees off at ss_cold (``doc/failures/model_rail_bounce.rst``).

The four transients of ``cells.sp`` share one ngspice run and each starts from its own operating
point. A mismatch sample keeps its draw across ``alterparam`` and ``reset``, so the occupancy and the
bounce are differences between runs of exactly the same devices. A sample draws its mismatch once
per ngspice run and in the order of the instances, so every deck of the fit places the bias and the
array first, and the array's draw is the same in the dc sweeps as in the transients.

``network.sp`` holds no element of the network. When it runs, its gumra_match line is replaced by
the top level's own instance line from ``netlist/gumra.spice``, so a new topology, new element names
or new ports need no change in the model. The fit stops if that instance does not connect drain,
rfout and vss, the nets that the deck drives and reads. The network must still have a dc path from
vcasc to the drain, because :math:`V_{open}` and :math:`R_{dc}` come from a dc sweep.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - model
     - the fit (four ngspice runs), the model at the eight stepped codes, and the stepped transient
       of ``benches/tx.sp`` at the same corner
     - gain_err_db, phase_err_deg, the fit, dnl_full_lsb, dnl_reduced_lsb, model_ripple_dbc and
       the noise estimate
   * - model_dnl
     - for each sample, the same fit on that sample's devices, then all 64 codes
     - dnl_lsb, fullscale_dbm, and dnl_reduced_lsb without the occupancy and the bounce
   * - evm
     - the fit, all 64 codes, and a polar record
     - evm_db, quantization_evm_db

Every mismatch sample of model_dnl fits the whole model, occupancy and bounce included, from its
own block runs, because benches share no results. Fitting the two terms without mismatch inside each
sample would take four transients of the cells instead of the sample's own three, and would leave
out what mismatch does to them. ``dnl_reduced_lsb`` is the same sample's carrier DNL without the two
terms, from the same fit.

Supply ripple enters as a slow shift of :math:`V_{open}`. ``model_ripple_dbc`` is the sideband of
50 mV peak-to-peak on vcasc from the slope of the carrier against that shift. It leaves out the
path through the bias, which the ripple bench on the transistors includes.

Results
-------

From the CI run of commit 4906dfd (extracted array). Power and phase errors are the largest over
the eight stepped codes, the phase taken against code 63 in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Power error (dB)
     - 0.43
     - 0.28
     - 0.26
     - 0.39
   * - Phase error (deg)
     - 1.35
     - 1.22
     - 0.98
     - 1.89
   * - Carrier at code 63, model / transistors (dBm)
     - 13.83 / 13.41
     - 11.73 / 11.45
     - 11.20 / 10.94
     - 14.28 / 13.89
   * - Worst carrier DNL over 30 samples, without occupancy and bounce (LSB)
     - 0.420
     - 0.480
     - 0.487
     - 0.356
   * - Nominal carrier DNL, full / reduced model (LSB)
     - 0.072 / 0.027
     - 0.129 / 0.080
     - 0.095 / 0.087
     - 0.038 / 0.062
   * - EVM (dB)
     - -37.5
     - -33.6
     - -35.7
     - -40.5
   * - Rail bounce per ampere of drain current (ohm)
     - 0.93
     - 0.94
     - 0.94
     - 0.90

The model sits above the transistors at code 63 at every corner, by 0.26 to 0.42 dB, and follows
their AM-PM of 2.3 to 7.3 degrees (``doc/datasheet_curves.png``). The bench of that run fitted the
mismatch samples without the occupancy and the bounce.

The carrier DNL of the whole model under mismatch comes from ``signoff sim signoff/gumra.toml
model_dnl --corner CORNER -j 2``, one corner a run, 30 fixed-seed samples each, on the netlists of
commit ac4c136 with the extracted array (model). The figures without the two terms are the same
samples' dnl_reduced_lsb. At ss_hot they equal, in all 31 runs, the same command on commit ac4c136
unchanged, and at every corner the worst equals the CI run of 4906dfd.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Worst carrier DNL (LSB)
     - 0.370
     - 0.578
     - 0.459
     - 0.308
   * - Sample of the worst
     - 16
     - 16
     - 16
     - 18
   * - Worst without occupancy and bounce (LSB)
     - 0.420
     - 0.480
     - 0.487
     - 0.356
   * - Samples above 0.5 LSB
     - 0
     - 1
     - 0
     - 0
   * - CPU time of the run (min)
     - 14.9
     - 16.0
     - 14.2
     - 16.0

The two terms lower the worst sample at three corners and raise it at ss_cold, where sample 16
misses the row (``doc/failures/model_dnl_slow_corners.rst``). The same command at ss_hot on commit
ac4c136 unchanged, whose bench left the two terms out, took 4.5 CPU-minutes, so the whole model
costs about 3.2 times as much. Each run includes one extraction of the array and the nominal run,
and shared the machine with other jobs.

EVM record
----------

The polar record is 16-QAM at 25 Msymbol/s, ten amplitude words a symbol at the 250 MHz word rate,
raised-cosine shaped with a roll-off of 0.35, 400 symbols from a fixed seed. The envelope is
rounded to the nearest of the 64 codes against the record's peak at code 63, the phase path is
ideal, and each code gives the model's complex carrier. The symbols are read at their instants
after one complex gain fitted over the record, with eight symbols left out at each end. No
predistortion is applied. ``quantization_evm_db`` gives the same record through an ideal linear
6-bit stage.

Noise
-----

ngspice has no periodic noise analysis. The noise figures are an estimate: ``.noise`` of the array
and bias with every switch held on gives the short-circuit noise current density :math:`S(f)` of
the drain, and the switching function :math:`s(t)` of the fitted cells at code 63 shapes it:

.. math::

   \frac{N}{C}(\Delta f) = \frac{\langle s^2 \rangle S(f_0) + |c_1|^2 \left(S(\Delta f) - S(f_0)\right)}
                               {2 |c_1|^2 I_{on}^2}

with :math:`c_1` the first Fourier coefficient of :math:`s(t)` and :math:`I_{on}` the array's
current held on. The offset noise rides on the fundamental as amplitude noise, and the rest of
:math:`s(t)` mixes the white noise near f0. Noise of the drivers, the pulse generator and the
clocks is not included, so the estimate is a floor.
