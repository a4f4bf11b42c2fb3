.. =================================================================================================
.. power_gating.rst -- the logic's supply switched off in power-down
.. =================================================================================================

Logic supply switch
===================

This change was built, reviewed and measured (power-down current 0.642 uA at ff, 1.32 V, 85 C)
and then withdrawn: the whole macro's power deck at tt did not run through with it, so neither
its function under the header's drop nor the supply power could be shown. The macro keeps the
logic on VDD. The records of its runs are in the project's design
failures (Logic supply switch).

1. Change
---------

The logic (``tiq5_logic``, the kit's standard cells) draws most of the macro's power-down current
at ff, 1.32 V, 85 C, because every one of its cells leaks while PD only gates the clock and holds
the reset. In power-down the logic's state is reset anyway, so its supply can be switched off
without losing anything. The macro therefore gets three small hand-written parts in
``cells/tiq5_adc.spice`` around the routed logic, which itself is unchanged:

- A header switch: a PMOS of 80 um from VDD to the logic's own rail VDDL, gate on PD. It is off while PD is
  high.
- A reset hold: the logic's PD input PDL is PD OR PD delayed by six always-on delay cells, so it
  rises with PD at once and falls only after VDDL has risen. The logic's asynchronous reset is
  then still asserted while VDDL rises, and every flip-flop comes up in its reset state.
- Output clamps: always-on cells on VDD between the logic's outputs and the core and pins, which
  give the power-down levels while PDL is high: TRK = 1, TRKB = 0, CODE = 0, DOUT = 0, SYNC = 0.
  With PDL low they pass the logic's outputs. The clamps are released by PDL rather than PD, so
  that the logic's outputs, which are undefined while VDDL rises, never reach the pins.

The ports, the timing of a frame and the encoder are unchanged. The clamps add one cell delay to
TRK and TRKB, and the hold delays the logic's release by a few nanoseconds, which can move the
first capture by one CLK period when PD falls just before a CLK edge. The RTL, the logic bench,
the gate-level reset test and the flow run on ``tiq5_logic`` as before, and none of them sees
VDDL: only the transistor-level decks of the whole macro (power, powerdown, powerup) show the
header, the hold and the clamps at work.

2. Signals
----------

The added parts and their signals are listed below.

=========  ===========  ==========================================================================
Signal     Domain       Function
=========  ===========  ==========================================================================
VDDL       switched     the logic's supply, from VDD through the header, floating low in PD
PD         VDD          header gate, input of the reset hold
PDL        VDD          PD after the reset hold, into the logic's PD pin and the OR clamp
PDLB       VDD          PDL inverted, into the AND clamps
TRK_L ...  VDDL         the logic's outputs, into the clamps
=========  ===========  ==========================================================================

3. Requirements on the parts
----------------------------

- The header's drop must not move the logic's timing: a few tens of millivolts at the clock edge's
  peak current, with the logic's own capacitance as the local reservoir.
- The header's off current, the clamps' and the reset hold's leakage, and the CLK input's load must
  keep the power-down current at ff, 1.32 V, 85 C at most 1.5 uA with CLK running.
- The reset hold must outlast the rise of VDDL at every corner, including ss at -40 C.
- A clamp input that floats while VDDL is off must draw no crowbar current: the clamp's control
  input must block its path.
- Every node keeps a device capacitance to a rail (the header's drain and the cells' diffusions).
