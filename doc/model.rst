Channel model
=============

``model/channel.sv`` is a real-number SystemVerilog model of one channel
(``channel_model``, parameter ``N_COLS``). It takes the sequencer's outputs
as its inputs, so the sequencer drives it directly, and gives the analog
output as ``output real out`` in volts. It runs in Icarus Verilog
(``iverilog -g2012``) and is event driven. Nothing is integrated in time. Each
control edge recomputes what that edge changes, and the output settles by
``exp(-dt/out_tau)`` evaluated at the next edge or strobe, so hundreds of
columns cost little.

Every parameter comes from block simulations at the corner in question. The
model bench (``benches/model/run.tcl``) simulates the blocks, fits the
parameters and writes them to ``model.params`` in its run folder, and then
compares the model with the transistor channel. ``tests/cases/model_tt.params``
is a copy of the file that it wrote at tt.

How the model reads a pixel
---------------------------

We follow one column through a frame.

1. While ``rst_n_pix`` is low the photodiode sits at VRST. When the reset is
   released it steps up by ``pd_release`` (the reset switch's feedthrough) and
   starts to discharge ``pd_start_delay`` later, once the release ramp has
   turned the reset switch off.
2. The photodiode integrates its photocurrent as a charge. Its capacitance
   rises linearly as the reverse bias falls, ``C = pd_cap (1 + pd_cap_rise u)``
   for a depth ``u`` below VRST, so its voltage is a square-root function of the
   integrated charge, which the model inverts in closed form.
3. When ``rsel`` rises the pixel follower turns on and pulls the photodiode down
   by ``pd_select + pd_select_slope u``. With the row selected the follower's
   gate is bootstrapped, so the photodiode follows a second law
   (``pd_selected_cap``, ``pd_selected_cap_rise``) from there.
4. The follower alone would put the column line at
   ``col_reset - pixel_gain u + pixel_curve u^2 + pixel_cubic u^3``. It shares
   the 10 uA sink with the clamp, whose current is exponential in its gate
   drive (``clamp_slope``) while the follower's is square law in its overdrive
   (``pixel_overdrive``). The line sits where the two currents add up to the
   sink current, so it follows the pixel down to ``col_floor`` and bends into it
   over a knee of a few tens of millivolts. The line lags the photodiode by
   ``col_lag`` (2 pF and the hold capacitor against the follower's gm).
5. When ``shs`` falls CS takes the line plus ``sample_s_pedestal`` plus
   ``sample_slope`` per volt of the line below ``col_reset``. When ``shr`` falls
   CR takes the reset level the same way with ``sample_r_pedestal``. The line
   has not quite settled from its signal level by then, so ``reset_residue`` of
   that step remains. CR's step from its last level (0 V after power-up, then
   the last crowbar level) reaches the CS just held by ``sample_s_coupling``,
   which the drawn slice's hs-hr and hs-fr capacitances set. The pedestals
   include the select kick that each column gets when its ``sel`` rises,
   because they are measured at read 1.
6. While ``sel[k]`` is high the column drives the buses. Each follower gives
   ``offset + gain h + curve h^2``, with an offset for each column position in
   the strip of four. The subtractor holds its inverting input halfway between
   bus_r and VREF, so bus_r changes the s follower's current and bus_s moves by
   ``follower_s_coupling`` per volt of bus_r. With no column selected and
   ``park`` high the buses sit at ``bus_park_s`` and ``bus_park_r``.
7. The subtractor gives ``vref + sub_offset + sub_gain d + sub_curve d^2 +
   sub_common_gain (bus_r + bus_s)/2`` with ``d = bus_r - bus_s``.
8. When ``cb[k]`` rises both capacitors go to
   ``crowbar_weight hs + (1 - crowbar_weight) hr + crowbar_shift``.

For example, at tt a pixel at 54% of saturation ends its 4 us window about
0.47 V below VRST. Its line is then 0.976 V against a 1.368 V reset level, and
the converter sees about 302 mV after both reads.

Interface
---------

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Port or task
     - Type
     - Meaning
   * - ``rst_n_pix``, ``rsel``, ``shs``, ``shr``, ``park``, ``strobe``
     - input
     - the sequencer's row controls, park and strobe
   * - ``sel[N_COLS-1:0]``, ``cb[N_COLS-1:0]``
     - input
     - column select and crowbar
   * - ``out``
     - output real
     - the subtractor output in volts, updated at every control edge and strobe
   * - ``set_photocurrent(column, amps)``
     - task
     - photocurrent of the pixel on a column, positive discharges it
   * - ``load_parameters(path)``
     - task
     - reads ``name value`` lines in SI units, ``#`` starts a comment line;
       a missing, unknown, repeated or unreadable entry is a ``$fatal``

``benches/verilog/model_run.sv`` runs the model around the 4-column sequencer
(INT_CYCLES 300) and prints one line a column and frame::

    make build/model_run.vvp
    vvp -n build/model_run.vvp +params=tests/cases/model_tt.params \
        +photocurrents=0,6.3e-10,1.26e-9,1.89e-9 +starts_ns=40

Exposure in the benches is ``x qsat / twin`` with qsat = 14 fC and twin = 4 us,
the window from the frame reset's release to the fall of ``shs``.

Model bench
-----------

The bench runs three block decks at the corner, fits them with the procedures
in ``model/fit.tcl`` and then runs the comparison. No parameter is taken from
the comparison run.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Deck
     - Contents
     - Parameters
   * - ``pixel.sp``
     - eight pixels with the bench photodiode and 2 pF lines on two strips with
       the bias, driven with the sequencer's frame timing up to the signal
       phase, which is held for 4 us, and then its row reset
     - photodiode laws, release, select step, pixel transfer, floor and knee,
       lag, reset residue
   * - ``readout.sp``
     - the channel with its sequencer (INT_CYCLES 20), the column lines driven
       through 5 kOhm at twelve known signal and three reset levels over three
       frames, each column high in one frame and low in another
     - pedestals, CR-to-CS coupling, crowbar, followers, park levels, output
       time constant
   * - ``subtractor.sp``
     - the subtractor with the bias, DC sweeps of both inputs, fitted where
       bus_r - bus_s lies between -0.05 and 0.75 V
     - subtractor gain, curve, common-mode gain and offset
   * - ``compare.sp``
     - the channel as in the channel bench, three frames at x = 0, 0.18, 0.36,
       0.54, then x = 0.72, 0.90, 0, 0.36, then x = 1.1 on column 0, after
       whose second read the run ends
     - none; the model reads the same exposures

Agreement
---------

The model and the transistors are compared read by read. Every figure is the
largest absolute difference, model minus transistors, over the eight reads of
the first two frames (six exposures from dark to 0.9 of saturation), except
the knee, which is the one read at 1.1 of saturation.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Compares
     - Row (signoff/watcds.toml)
   * - ``model.error_mv``
     - delta-difference output, read 1 minus read 2
     - model_agreement, at most 3 mV
   * - ``model.read1_error_mv``
     - read 1, the output before the crowbar
     - model_read1, at most 3 mV
   * - ``model.read2_error_mv``
     - read 2, the output after the crowbar
     - model_read2, at most 1.5 mV
   * - ``model.knee_error_mv``
     - delta-difference output at 1.1 of saturation
     - model_knee, at most 3 mV

The output alone hides part of the model. Read 2 sits near VREF for every
exposure, and what it holds is the crowbar's law and the followers' curvature.
For example, with the fitted crowbar weight (0.50) set to 0, the model's output
moves by at most 1.6 mV at tt and its error there rises from 1.76 to 2.30 mV,
inside the 3 mV of model_agreement, while its read-2 error rises from 0.38 to
1.70 mV (1.79 mV at ss_cold, 3.40 mV at ff_hot). An offset that both reads
share never reaches the output at all. Leaving out the subtractor's
common-mode gain (0.008) moves both reads by about 19 mV at tt and the output
error by less than 0.1 mV. These slipped cases ran the bench's own parameters,
with the one value changed, through ``build/model_run.vvp`` against the same
transistor reads. Read 2 is held to half of the output's 3 mV, so that the
errors of both reads together stay within it. The knee row was added because
it is met with more than 1 mV to spare at every corner.

The figures below are from the 22 um strip with the CR-to-CS coupling in the
model: tt from ``signoff sim signoff/watcds.toml model --corner tt`` on
f9a760d (/work/runs/m3_tt), ss_cold and ff_hot from the same command on the
working tree just before f9a760d, whose bench differs only in that the
pedestal fit was not yet its own procedure (/work/runs/m2_ss_cold,
m2_ff_hot). The fitted coupling was 0.00142, 0.00130 and 0.00156.

.. list-table::
   :header-rows: 1

   * - Figure (mV)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ``error_mv``
     - 3
     - 1.565
     - 1.386
     - 2.009
   * - ``read1_error_mv``
     - 3
     - 1.340
     - 1.328
     - 2.205
   * - ``read2_error_mv``
     - 1.5
     - 0.368
     - 0.353
     - 0.363
   * - ``knee_error_mv``
     - 3
     - 0.193
     - 1.442
     - 1.823

Without the coupling term the 22 um strip gave 3.014 mV on read 1 at ff_hot
in the clean-clone CI run on 6bd48f8, a missed row (doc/design_notes.rst,
"Read 1 of the first frame and the hold capacitors' coupling").

On the 62 um strip, before the term, the tt run from a path with capitals
described in the next section (46866ca), ff_hot in the project's worktree on
46866ca and ss_cold on 20eedc0 gave 1.765, 1.020 and 2.214 mV on the output,
1.543, 1.002 and 2.373 mV on read 1, 0.376, 0.349 and 0.326 mV on read 2 and
0.141, 1.587 and 1.943 mV at the knee.

The clean-clone CI run on b5195c0, after the OTA's compensation changed,
printed 1.786, 1.102 and 2.247 mV on the output, 1.563, 1.062 and 2.414 mV on
read 1, 0.385, 0.313 and 0.320 mV on read 2 and 0.205, 1.402 and 1.881 mV at
the knee (tt, ss_cold and ff_hot).

The first runs of these rows, before the readout deck gave every column the
whole range of levels, printed the same output errors as the README's results
(1.58, 1.05 and 1.88 mV), with read errors of 1.94, 1.23 and 3.13 mV (read 1)
and 0.80, 1.08 and 2.48 mV (read 2), so both read rows were missed at ff_hot
(doc/design_notes.rst). The knee frame does not move the first two frames'
reads, because it starts after they have been taken.

Running from any path
---------------------

The readout and comparison decks run from the sequencer's recorded drives in
``build/drives`` (``make`` writes them), so no d_cosim model line names a
path, and ngspice does not lowercase the path of an ``.include``. The
comparison deck takes its frame starts (40 ns, 6 us and 12 us) from the drive,
and the model run takes the same starts from the header line of
``build/drives/drive4_compare.inc``, so the two cannot drift apart.
``tests/test_model_bench.tcl`` reads such headers, garbled and missing ones
included. Before the recorded drives, a clone of commit 46866ca under
``/work/tmp-model/CapsDir/watcds`` ran the whole bench through d_cosim with
lowercase links in its run folder.

Cost
----

With the machine shared by other runs (a load of about 9 on 8 cores), one
corner took 14.1 to 14.9 minutes of wall time and 829 to 867 s of CPU time
(user and system) in one process. The subtractor deck took under a second, the
pixel deck 46 to 52 s, the readout deck 280 to 339 s and the comparison 495 to
501 s. Without the knee frame the same tt run took 12.1 minutes and 697 s of
CPU time, with 364 s in the comparison, whose transient then ended at 12 us
instead of 17.3 us. The third frame stops after the knee column's second read,
which saves the other three columns.

The readout and comparison decks now run from the recorded drives with the
step capped at 1 ns, and the pixel deck keeps its own 1 ns print step. One tt
run on b20c8f9, with other runs sharing the cores, took 232 s of CPU time in
all: 77 s in the readout deck (16,646 time points against 59,237 at 0.2 ns),
103 s in the comparison (23,821 against 97,844) and 39 s in the pixel deck.
Its figures moved by at most 0.01 mV at tt and 0.03 mV at ff_hot
(doc/design_notes.rst, "Recorded drives and the time step").
