# ==================================================================================================
# tiq5/__init__.py -- shared Python of the tiq5 benches
# ==================================================================================================
"""tiq5: the shared Python of the tiq5 converter's benches.

ngspice.py  libngspice driven from Python: one session, one circuit, one mismatch draw
plant.py    the converter as a plant for the trim procedure: a paused transient of the whole circuit
trim.py     the production trim procedure (plant interface; its tests use a fake plant)
transfer.py transitions, offset, DNL, INL and missing codes of a static transfer
encoder.py  the logic's encoder function, run on the RTL itself (Icarus)
serial.py   CODE, DOUT and SYNC read from a co-simulation's event nodes
"""
