Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. They worked concrete cases by hand against the
npn13G2, rppd and MIM model cards, without circuit simulation, and reported
faults with a failing case. A second reading of the plan added case S1. After
the first cut, the layout and model steps of the plan were reviewed once more
against the model cards and the landed netlists, which added cases L1 to L5.
The output buffer, the power-down mode with the RF input's ESD diodes, and a
large-signal law for the model were reviewed once before they were built, by
hand arithmetic and small decks of the kit's model cards, which added cases
B1 to B5. B1 and B2 belong to the power-down mode and the ESD diodes, which
are not built yet and stand in signoff/pending (power_down and esd_input).
The plan was fixed for every finding and no limit of the specification was
eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The 5.25 GHz gain estimate assumed a lossless output transformer. With
       Q = 10 coils the load tank is about 155 ohm at 5.25 GHz and the
       collector sees only about 38 ohm with the 50 ohm load, so the plan's
       fT,eff of 20 GHz gave about 8 dB at tt and 6.3 dB at slow_hot.
     - high
     - Gain taken as 2 (fT,eff/f) Rcoll/(Rs + Rin) and fT,eff raised, with
       slow_hot as the design point. In simulation Cbe went from the planned
       0.9 pF to 0.24 pF and L1 from 2.4 to 3.0 nH, with the tanks retuned
       around the coil leads.
     - sparam and concurrent at all five corners; rows s21_5g25,
       s21_5g25_mismatch, function
   * - R2
     - A cubic fitted to the DC law has g3 > 0, so a 5.25 GHz blocker only
       expands the 2.44 GHz gain and a search for 1 dB compression finds
       nothing, which would void the model rows.
     - medium
     - The blocker figure is the power that moves the gain by 1 dB either way,
       printed with its direction, and the top of the sweep is printed as a
       bound. S21 errors are printed first. The fit of g3 to a two-tone
       transient was replaced by L4.
     - model bench at every corner (xcp1 -12.4 to -10.8 dBm, direction +1,
       no bound); unit tests of the search on a falling, a rising and a flat
       sweep
   * - R3
     - A signed S21 difference prints -2.5 dB for a model 2.5 dB low, which
       meets a lone maximum of 1 dB.
     - medium
     - The model bench prints the magnitude of the difference.
     - unit test of a model 2 dB low and 2 dB high, both giving 2; rows
       model_s21_2g44 and model_s21_5g25
   * - R4
     - Lp, Cp and C1 return to vdd. With 1 nH of supply wiring the upper peak
       moved to 4.4 GHz and the notch to 3.3 GHz in the plan's arithmetic.
     - medium
     - Cdec of 40 pF (cap_cmim) from vdd to gnd in hoatwin_load, where Lp and
       C1 return.
     - sparam with the supply fed through 1 nH and 0.2 ohm (make crossings).
       On the extracted core at tt, S21 moved from 18.51 to 18.43 dB at
       2.44 GHz and from 13.41 to 13.38 dB at 5.25 GHz, and the notch depth
       from 25.1 to 24.9 dB.
   * - R5
     - The headroom table used Vbe = 0.88 V. The card gives 0.77 V at 0.25 mA
       per Nx = 4 instance, so a 0.8 vdd divider leaves Q2 at 1.06 V at
       fast_hot, and beta of 280 to 440 at slow_hot droops vb2 by 15 to 30 mV.
     - low
     - Divider tap chosen in simulation near 0.76 vdd so that both VCE
       windows hold at every corner.
     - op at all five corners (Vbe, VCE, VCB, vb2)
   * - R6
     - Self-heating puts Ic1 1 to 3% below N IREF, not above it, and a single
       Qref instance gives 6.5 to 10% sigma on Ic1 with the kit's per-instance
       area mismatch.
     - low
     - Qref of four instances, Q1 of 20, and 1 dB of the tt margin held for
       mismatch.
     - rows s21_2g44_mismatch and s21_5g25_mismatch; op with 10 samples
   * - R7
     - A target of mu >= 1.1 cannot be met, because Cp shunts the collector
       at 20 GHz and mu <= 1/abs(S22).
     - low
     - Target mu > 1 at every corner. The bench prints the frequency of the
       lowest mu and 1/abs(S22) there.
     - sparam at all corners; unit test of mu on a nearly lossless reciprocal
       two-port
   * - R8
     - The cascode and load add about 0.6 dB of NF at 5.25 GHz through the
       L1-C1 loss, and Q1 of Nx = 1 units reaches 6.6 dB at slow_hot in one
       estimate.
     - low
     - Budget corrected and Q1 built of Nx = 4 instances.
     - noise at every corner, with the share of the largest noise sources
   * - R9
     - The IIP3 estimate of -11.5 dBm scales with VT and loses about 2 dB at
       -40 C.
     - low
     - IIP3 is stated per corner.
     - model bench at every corner. On the model IIP3 is -7.72 dBm at
       slow_cold, -6.13 dBm at fast_cold and -5.86 to -6.98 dBm at the
       other corners.
   * - R10
     - The concurrent transient needs a step of at most 4 ps and at least
       45,000 points, and its time per corner was never measured.
     - low
     - Step limit set in the bench and its time measured per corner.
     - concurrent at all five corners; times in the datasheet notes
   * - S1
     - Series inductance and resistance of the coil wiring were in no
       netlist, so rows could pass on mistuned tanks. A 60 um emitter lead and
       its return add about 0.1 nH to Le, and their DC drop, which Qref does
       not see, lowers Ic1.
     - high
     - Every coil carries its two leads as series R and L from their
       dimensions (TopMetal2, flat-bar partial inductance) in the netlist that
       every row simulates, the tanks are tuned with them, and the Qref
       emitter carries 20 times the DC resistance of the emitter return.
     - every bench. The core's own traces come from layout/core.py, and a
       unit test fails when ip/hoatwin.spice and the script disagree. The
       leads outside the core stay estimates, because the coils are not
       drawn.
   * - L1
     - The op bench gave fT,eff from Cpi and Cbe alone (56 GHz at tt), which
       leaves out Q1's Cmu. About 150 fF of Cmu, doubled by the gain of about
       -1 to mid, brings fT,eff to about 36 GHz. A model without the mid node
       reads up to 4 dB high, and one with Cmu from base to coll 4 to 6 dB
       low.
     - high
     - op prints ft_eff_miller_ghz with (1 + gm1/gm2) Cmu1 added, beside the
       old figure. On the extracted core it is 39.1 GHz at tt and 26.4 GHz
       at slow_hot. The model keeps the mid node.
     - op at every corner; model rows at every corner (worst error 0.08 dB
       at 5.25 GHz); the planted fault with Cmu1 on coll reads 3.7 to 5.8 dB
       low at 5.25 GHz
   * - L2
     - VCE of Q2 at fast devices, 105 C and 1.71 V was 1.1025 V on the
       schematic and 1.0999 V on the extracted core against the 1.1 V floor,
       because vb2 tracks 0.769 vdd. Collector via stacks and mismatch take
       the rest.
     - medium
     - Divider of 29 segments tapped at 22 (0.759 vdd). VCE of Q2 there is
       1.118 V and VCE of Q1 at slow_cold 0.422 V. The shared collector
       stacks and the collector trace (0.445 ohm in all) are in series with
       Lp.
     - row headroom_q2_fast_hot_low_supply; rows headroom_q1_mismatch and
       headroom_q2_mismatch over 10 samples; make crossings
   * - L3
     - Probes of xq1_NN and xcbe void the op bench on the extracted core,
       where parallel devices and MIMs are renumbered, and the headroom rows
       then fail at every corner.
     - medium
     - op reads the labelled nets base, mid and vb2, the ports and the coil
       currents, and takes gm and the capacitances from one Q1 and one Q2
       unit placed in the bench at the core's terminal voltages. Cbe is the
       bench's own cap_cmim of a size that a unit test compares with the
       schematic.
     - op at every corner in both configurations, on the extracted core
   * - L4
     - A memoryless cubic makes the blocker figure IIP3 - 6 dB by
       construction, and the concurrent bench shows -0.07 dB on the 2.44 GHz
       tone where the DC-law cubic predicts +0.55 dB.
     - medium
     - The model keeps g1, g2 and g3 with RB, its bypass, Ccouple and Le in
       place, and is compared with the transistors on two-tone IM3 and the
       concurrent tone gains. It also prints the transistors' gain change at
       the model's xcp1, because the cubic expands under a large blocker
       where the transistors compress slightly.
     - model bench at every corner: IM3 within 0.76 to 2.35 dB, concurrent
       tone gains within 0.11 dB, transistors at the model's xcp1 -0.44 dB
       at tt
   * - L5
     - The Q1 emitter via stacks drop 0.7 to 1.6 mV that Qref would not see
       and the extraction cannot show, which lowers Ic1 by 3 to 7%.
     - low
     - Each Qref unit uses a Q1 unit's emitter stack with a quarter of the
       vias on every level (12, 2 and 1 against 48, 8 and 4), so both drop
       0.278 mV. layout/core.py reports the counts and resistances. The
       per-unit stacks therefore stay out of the rsil target, which is 40
       times Le, its leads and its trace for each Qref pair.
     - unit test of the via ratio; op at every corner (Ic1/IREF 18.7 to 19.7)
   * - B1
     - The kit's nmoscl_2 clamp from vdd to gnd is a thin-oxide device that
       leaks 0.53 uA at tt and 30 uA at fast devices, 105 C and 1.89 V, which
       would break a 10 uA standby current and the sleep time at fast_hot.
     - high
     - No clamp in the IP. The clamp that closes the positive ESD path
       belongs to the chip's pad ring and is an integration requirement.
     - rows standby_current and standby_current_typical at every corner:
       0.42 to 1.25 uA, 0.68 uA at tt, with the ESD diodes in place and no
       clamp in the IP; sleep_time 18 to 36 ns. The integration requirement
       is in the datasheet, section RF input protection, and make hbm
       records the clamping path with the kit's vdd pad cell as the chip's
       clamp
   * - B2
     - With en low and only the divider's return opened, vb2 stays at vdd,
       Q2 holds mid one Vbe below it, and Q1's VCE reaches 1.73 V at fast
       devices, 105 C and 1.89 V, above the card's vce_max of 1.6 V. Opening
       the top instead puts all of vdd on Q2.
     - high
     - Both ends of the divider switched, and a standby divider of rhigh
       (20 segments, about 4.4 Mohm) holds vb2 at 0.70 vdd while off. The
       follower and its tail share vdd through an rhigh sink on femit. The
       tap was raised from the planned 0.65 vdd, and a diode-connected
       npn13G2 from vdd to vb2 was added, because a 0 dBm tone at rfin
       makes the off Q1 rectify up to 0.55 mA, whose Q2 base current drains
       vb2 over microseconds (design notes, section Power-down mode).
     - row off_state_soa at every corner, 0 dBm at 2.44 and at 5.25 GHz for
       145 ns and then the wake: 0.174 V of margin at worst (fast_hot, the
       tail's VCE of 1.426 V against 1.6 V), on the extracted cells. Runs of
       1 us of the tone outside CI are in the design notes
   * - B3
     - A bounded law for Q1 with g1 to g3 held differs from the cubic by
       only +0.12 dB at a -15 dBm blocker, where the model had to lose about
       0.8 dB to follow the transistors, which compress through the bias that
       the blocker shifts.
     - medium
     - An envelope term in the model: the low-passed square of Q1's vbe
       scales its transconductance, fitted at each corner to transistor
       transients under -20 and -10 dBm blockers and checked at -15 dBm. The
       cross-band row is read only up to the highest level that the checks
       hold, and is printed as a bound above it.
     - rows model_blocker_m20, model_blocker_m15 and model_blocker_m10 at
       every corner in the CI run of f55dad8 (0.485 dB at worst, fast_cold
       at -15 dBm); xcp1 a bound at -10 dBm at every corner; S21 error
       0.076 dB and IM3 error 1.00 dB at worst
   * - B4
     - The first bench mixer load (base from 1.0 V through 5 kohm, 100 ohm of
       degeneration) sat at 0.90 to 1.90 mA over the corners and had a linear
       range under the blocker's peak at mixout, so the mixer base barely
       moved while the transconductors' current dropped 1.6 dB, and
       rx_blocker would have passed on a compressing receiver.
     - medium
     - Each transconductor is biased from a replica carrying a 1.0 mA bench
       reference, with 500 ohm of degeneration, and rx_blocker prints the
       collector-current change beside the base-voltage change.
     - row rx_blocker at every corner in the CI run of f55dad8: 0.578 dB at
       worst (slow_cold), collector current 0.643 dB there
   * - B5
     - Wake and sleep read on tone gains at the 4 ps step, with the model's
       three blocker transients and rx_blocker, would take about 10,500 s of
       CPU, at least 22 minutes of CI on 8 jobs.
     - medium
     - Wake and sleep are read on the bias at a coarse step, off-state tone
       runs stop near 300 ns, and the tone run through a whole wake is a
       make target outside CI.
     - CI wall time of f55dad8 on a clean clone: 429 s in all, with the
       spec step of signoff/hoatwin.toml 195 s and its faults 142 s, and the
       rx_blocker bench 32 to 39 s per corner when run alone. With the
       power-down benches, each off_state corner takes about 7.5 minutes of
       one core, and the spec step of signoff/hoatwin.toml took 1096 s
       in the run of commit 0266365, beside other runs on the machine. make wake (about 4 minutes at tt) holds both tone gains
       within 0.5 dB of final from about 110 ns after en rises
   * - I1
     - At fast_cold, 1 nH in vdd gives mu below 1 and a -15 dBm 2.44 GHz
       tone takes Q2 past vce_max. Shared ground inductance can give negative
       input resistance.
     - medium
     - Datasheet operating conditions
     - sparam with the 1 nH feed, supply case only
