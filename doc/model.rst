Real-number model
=================

``rtl/pudvane_slicer_model.sv`` models the whole slicer in real-valued SystemVerilog that
Icarus runs (``iverilog -g2012``). It stands in for the transistors in the self-test logic's
testbench, where a transistor run of the 100-clock search would cost minutes. Its parameters
come from the transistors at each corner through the model bench, which then checks the model
against them.

Equations
---------

The preamp is the transfer of its load admittance. Per half circuit the load is

    Y(s) = (gm4 + s c_go)(g_gate + s c_gate)/(g_gate + s (c_gate + c_go)) - gm2l + gds + s c_out

where the first term is the follower M3 (M4) with its gate node, gm2l is the gain-boost pair
and gds collects every other conductance at the output. The model's gain is

    H(s) = gain_dc Y(0)/Y(s)

so the DC gain is measured and the admittance gives only the shape: the gate-network zero near
g_gate/c_gate (about 30 MHz), the shelf above it, and the output pole pair. H(s) is a
second-order section, stepped every 10 ps on the model's own timer by the bilinear transform,
independent of clk. Its input is

    vin + offset + (2c - 31) step/2 + (half_step step in test mode)

with vin taken as 0 in test mode, where the mux shorts the inputs to vcm. At each rising clk
edge the latch takes the sign of vout plus a noise sample and shows it ``tcq`` later on dout,
with doutb its complement.

The signs follow the design. A higher code moves vout up, dout = 1 means that the chain reads
positive, and the self-test keeps a bit when 9 or more of 16 decisions are 0. The chain's
threshold at code c is therefore -(offset + (2c - 31) step/2). ``best_code()`` returns the
code at which offset plus the normal-mode DAC term lies nearest zero (the lower code on a
tie), which is what the logic testbench compares the search against.

The noise is an estimate. ngspice has no periodic noise analysis, so the bench takes the
preamp's output noise from ``.noise`` at the operating point with the clock held low,
integrated over 1 MHz to 1 GHz, and divides it by gain_dc. The model draws one seeded Gaussian
sample per clk edge (``$dist_normal``), scales it by gain_dc and adds it to vout at the
decision. One independent sample per edge is fair at these rates, because the preamp's noise
decorrelates within about a nanosecond. The latch's own noise during regeneration is not in
the figure.

Parameters
----------

Every parameter is a plain real of the module, in SI units, with the tt values of the model
bench as its defaults. A file named by ``+model_params=PATH`` replaces them at time 0, one
``name value`` line each. An unknown name, an unreadable line or a missing file stops the run
with ``$fatal``. A testbench may also write a parameter hierarchically after time 0 (for
example ``model.offset``), because the filter takes its input and coefficients afresh at every
step.

=========== ====== ===========================================================================
Name        Unit   Source in the model bench
=========== ====== ===========================================================================
gain_dc     V/V    slope of a DC sweep of the input over +/-1 mV at mid code
gm4         S      gm of the followers M3, M4, mean of the two halves
gm2l        S      gm of the boost pair M1L, M2L
gds         S      gds of the input device, follower, boost device and bleed on each output
g_gate      S      gm5 + gds5 - gm7 + gds7 + gds10 at each gate node
c_gate      F      capacitance of the gate node to AC ground, devices and wiring
c_go        F      capacitance from the gate node to its own output (Cgs and Cgb of the follower)
c_out       F      capacitance of the output to AC ground, latch input and wiring included
offset      V      minus the chain's threshold between codes 15 and 16
step        V      mean threshold step of the preamp's code sweep
half_step   steps  output shift of test mode at mid code over the output step per code
tcq         s      clock pin to dout at 10 mV overdrive, the slower of a fall and a rise
noise_rms   V      output noise over 1 MHz to 1 GHz over gain_dc
seed               seed of the noise draws, fixed at 1
=========== ====== ===========================================================================

The devices are found by their terminal nets in the netlist that the sign-off command supplies,
so the same code reads the schematic and the extracted core, where a drawn device is split
into fingers and renumbered. The capacitances are BSIM4's own at the operating point, with
overlaps and junctions added, and the extracted wiring capacitance is summed from the
netlist's capacitor cards. A capacitor to the other half's node counts twice, because that
node moves the other way, and every other net counts as AC ground. Note that ngspice reports
the intrinsic capacitances of a device in its operating mode, so where an extracted finger has
its drain and source named the other way round, the bench swaps them back.

The offset is that of the whole chain. The preamp's thresholds come from DC sweeps at every
code, and the latch's share from one transient bisection of the chain at mid code, as in the
trim bench. The half unit moves from gn to gp in test mode, which lowers vout, so half_step is
negative. It reads -0.55 to -0.59 steps rather than -0.5, because the half unit is one device
of twice the unit's length.

The model bench
---------------

Bench ``model`` (``pudvane/benches/model.py``) runs all of the above in one ngspice session on
the front-end deck of the trim bench, then a short transient of the chain for tcq, writes
``model_params.txt`` into its run folder, and runs the model with its own testbench
``rtl/pudvane_slicer_model_bench.sv`` in Icarus. That testbench drives a 1 mV sine at
100 MHz and records vout, which the bench fits for the model's gain. It then runs PRBS7 at
500 Mb/s with +/-5 mV and at 750 Mb/s with +/-10 mV, each the differential amplitude at the
preamp input, 16 bits of warm-up and 20 x 127 counted bits, the model's noise on, at the
model's best code, sampling at 0.75 of the bit. The same session's ``.ac`` of the transistors
gives their gain at 100 MHz, (outp - outn)/(inp - inn) at mid code, which is printed beside the
model's and never used to set a parameter.

The table gives the figures of the model bench in the sign-off run of CI at commit d0807a5
(the same as ``signoff sim signoff/pudvane.toml model --corner C --samples 0``), with the
preamp and latch as extracted layouts and the other blocks as schematics. The gains at
100 MHz are the model's and the transistors'. The rest are the model's parameters.

=================================== ======= ======= =======
Figure                              tt      ss_cold ff_hot
=================================== ======= ======= =======
gain at 100 MHz, transistors, dB    21.287  21.865  20.916
gain at 100 MHz, model, dB          21.280  21.884  20.908
gain_error_db                       0.007   0.019   0.008
errors_5mv (2540 bits)              0       0       0
errors_750m (2540 bits)             0       0       0
gain_dc, dB                         21.78   22.59   21.45
gm1/(gm4 - gm2l + gds), dB          21.73   22.51   21.39
gm4, uS                             432.0   435.2   379.9
gm2l, uS                            311.3   335.6   276.2
gds, uS                             131.8   160.5   128.9
g_gate, uS                          49.8    63.7    45.0
c_out, fF                           178.6   196.1   168.7
c_go, fF                            7.76    7.70    7.89
c_gate, fF                          287.5   399.8   272.8
step, mV                            1.433   0.851   1.730
offset, mV                          0.486   0.276   0.470
half_step, steps                    -0.573  -0.590  -0.552
tcq, ns                             0.439   0.640   0.355
noise_rms, uV                       157     101     187
=================================== ======= ======= =======

The device formula gm1/(gm4 - gm2l + gds) lands within 0.1 dB of the measured DC gain once
gds is in it, which the formula without gds missed by 5 to 7 dB. It is printed as
``gain_gm_db`` for comparison only. A run takes about 2 CPU minutes a corner, most of it in
the code sweep and the bisection.

DAC linearity and the DAC weight fault
--------------------------------------

The self-test's search is only as good as the DAC's monotonic steps, so bench ``dac_steps``
(``bench/dac_steps.spice``) measures the current that the DAC sinks from gn less that from gp
at each of the 32 codes, through 0 V sources in the DAC's gate-node lines, with the DAC
loaded by the preamp as in the product. It prints the largest step error against the mean
step, in LSB, which row ``dac_step_error`` holds to 0.5 LSB at the three corners. In the
sign-off run it reads 2.0e-5 LSB at tt, 0.036 LSB at ss_cold and 6.3e-4 LSB at ff_hot, with an
LSB of 0.561, 0.486 and 0.602 uA (the LSB from ``signoff sim signoff/pudvane.toml dac_steps
--corner tt,ss_cold,ff_hot --samples 0``, which gives the same step errors). Mismatch is not
part of the row.

``tests/faults/dac_weight.patch`` leaves out the last unit of bit 3 in
``scripts/gen_trimdac.py`` and in its output ``circuits/pudvane_trimdac.spice``, so bit 3 has
7 units. In the faults check of ``signoff run signoff/pudvane.toml`` (CI at commit d0807a5)
it gives 1.07 to 1.10 LSB over the three corners, because the step from code 7 to 8
vanishes, and the row fails. The model bench at tt on a copy of the project with the patch
applied (``patch -p1``) gave a step of 1.398 mV against 1.433 mV (2.5 % less), a
half_step of -0.375 against -0.573 and a DC gain of 21.45 dB against 21.78 dB. Its
gain_error_db stayed at 0.05 dB and both PRBS runs were free of errors, so the model rows
alone would not catch the fault.
