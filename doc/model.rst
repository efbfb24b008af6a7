Model of the front end
======================

The model predicts the front end's gain, corners, phase margin, noise, distortion and mismatch
yield from a few block simulations at the same corner, and runs long sensor records that no
transistor bench can. It is model/ember_model.py, whose functions follow the equations below, and
model/bench.py, the command bench ``model`` of signoff/ember_bridge.toml, which simulates the
blocks through the header and netlist that signoff writes for the corner (the OTA core extracted,
the other blocks as schematics), fits the parameters, evaluates the model and runs the noise bench
for comparison. model/records.py runs the long records from the parameters that the bench writes
to model.json in its run folder.

Block simulations
-----------------

Each deck in model/blocks/ includes the corner's header and netlist and runs in a folder of its
own under the bench's run folder.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Deck
     - Circuit
     - Parameters
   * - ota.sp
     - ember_ota with its bias and reference and the 2 pF load; INP on an ideal source at
       mid-rail, INN following OUT at DC through 1e12 H and driven through 1 F; 1 F on the servo's
       state, so the servo's correction pair loads D1 and D2 as in the front end but its
       integrator does not act
     - open-loop gain from INN and from INP (a_n, a_p), the response to a current into D2 (gm1),
       the input-referred noise density, the input capacitance with both inputs moving together,
       the pair's junction currents on each well from replicas of the drawn junctions at 13 input
       levels
   * - fb.sp
     - ember_fb with every port on a source and the power-on ties released
     - Cin, Cf and the total capacitance at each input, the network's current out of each input
       against its level, and its current noise at six levels
   * - servo.sp
     - ember_ota_servo with its state, sense input, VREF, D1 and D2 on sources
     - sense transconductance, correction transconductance and range, state capacitance, sense
       offset, and the state's own swing with the state released and the sense input 0.1 V off
   * - ref.sp
     - ember_ref alone
     - noise density at VREF
   * - inverter.sp
     - the OTA as a unity inverter through 1 pF a side with 300 mV peak to peak at OUT, 20 Hz,
       its inputs at mid-rail as in the front end
     - OUT's fundamental and the harmonics of the input error over four periods
   * - ota_sample.sp
     - as ota.sp, with the kit's mismatch switched on and a fixed seed, at slow_cold only
     - 20 Hz gains, OUT's DC error, the servo's state

Gain and corners
----------------

With OUT = a_p INP - a_n INN, INP = Cin_p BRP / Ctot_p and INN = (Cin_n BRN + Cf_n OUT) / Ctot_n,
a bridge voltage split evenly over the two outputs gives

.. math::

   G = \frac{\tfrac12\left(a_p \, C_{in,p}/C_{tot,p} + a_n \, C_{in,n}/C_{tot,n}\right)}{1 + a_n \beta},
   \qquad \beta = C_{f,n}/C_{tot,n}

at 20 Hz. An input that drives nothing (a_p = 0) halves the gain, which is how the model sees the
well_to_source fault.

a_n is fitted as a0 / (1 + a1 s + a2 s^2) over the band where beta |a_n| exceeds 0.1. The upper
corner is the -3 dB frequency of the closed loop 1 + beta a(s), and the phase margin is read from
beta a(s) where it falls through one. Where the fit has a pole in the right half plane, as with Cc
returned to D1 (the miller_node fault), the closed loop's damping is negative and the margin given
is that of a second-order loop with that damping, which is negative.

The lower corner is the servo's crossing. The sense pair's transconductance g_s charges the state
capacitance C_s, the correction pair's transconductance g_c steers current into D1 and D2, which
gm1 refers to the OTA's input, and the main loop's noise gain 1/beta carries it to OUT:

.. math::

   f_L = \frac{g_s \, g_c}{2\pi \, C_s \, g_{m1} \, \beta}

Noise
-----

The input-referred density at the bridge is the sum of five parts:

.. math::

   S(f) = \left(\frac{C_{tot,n}}{C_{in,n}}\right)^2 S_{ota}(f)
        + \sum_{p,n} \frac{S_{i}(f)}{(2\pi f C_{in})^2}
        + \left(\frac{C_{f,p}}{C_{in,p}}\right)^2 S_{ref}(f) + 4kT R_{arm}

S_ota is the OTA's input noise (input pair, loads, second stage, gate loop and bias together), and
S_ref the reference's. S_i is the current noise into each input: the network's own (well diode,
bias devices, stacks, ties) from fb.sp at the input's DC level, plus 2q times the magnitudes of the
pair's source and drain junction currents at that level, which BSIM4 leaves without shot noise.
Each density is fitted as white + flicker / f, so the integral from 0.5 to 150 Hz is in closed form.

The input's DC level is where the network's current out of the input balances the pair's junction
currents into it. It is found from the two sweeps, and sits a few mV below mid-rail at 0 C and
about 20 to 30 mV below at 70 C, where the pair's forward source junction feeds the well.

The servo's sense pair, whose noise the 1 F on the state removes, made 1 to 3 % of the output noise
power in the transistor breakdowns, and is left out.

The row model_noise holds the integral within 15 % of the noise bench's irn_uv at each corner. The
bench runs benches/noise.sp itself, with the same header and netlist, and prints irn_model_uv,
irn_transistor_uv and noise_error_pct.

Distortion
----------

For the same swing at OUT the inverter needs the same input error as the front end, and the front
end's loop multiplies that error by its noise gain. The harmonics e2 and e3 of the inverter's
input error, against OUT's fundamental A, give HD_k = (1/beta) e_k / A, and the static curve
y + k2 y^2 + k3 y^3 with k2 = 2 HD2 / A and k3 = 4 HD3 / A^2 that long records use. The THD that
the bench prints is at 300 mV peak to peak and the corner's own supply; the transistor row thd is
at 0.65 V.

Mismatch yield
--------------

At slow_cold the bench runs ota_sample.sp at 20 fixed seeds. Each sample's 20 Hz gains give its
closed-loop gain through the equation above, and its OUT and state give OUT's DC error and how far
the servo has moved. The model draws 1000 samples from normal distributions with those means and
spreads (fixed seed) and counts those with the gain within 1 dB of 40 dB, OUT within 60 mV of
mid-rail, and the servo's state inside its own swing (from servo.sp), beyond which the servo has
run out of range. The stretch rows model_yield and model_yield_hot print the estimate
at 0 C and 70 C beside the transistors' yield row.

Long records
------------

model/records.py runs ten-minute records of a pulse and strain signal with baseline wander, a
static offset and motion artefacts through a two-state model: the bridge signal reaches the input
through Cin and decays through the input bias path (f_bias), the servo integrates the output error
at f_L within its range, and OUT follows through one pole at f_H, the static curve and the rails.
``make model`` runs the bench at the five corners and the records, and writes
doc/model_records.rst; those records are too long for CI.

Agreement
---------

The model's figures and the transistors' are compared in the datasheet, each with the run that
made it.
