Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.

Post-amplifier current ratio
----------------------------
A post-amplifier device at 0.3 of the TIA NMOS width drew 0.56 mA a side instead of 0.3 mA. At
l = 0.15 um the post-amplifier drain sits at 1.6 V while the TIA NMOS sees about 0.7 V, and drain
induced barrier lowering raises the post-amplifier current. The width was cut to 8 um (0.16 of the
TIA NMOS), which gives 0.31 mA a side at tt. The ratio still moves with the corner.

Summer output common mode
-------------------------
With a plain pull-up load and a PTAT tail, no single drop kept the summer output between 1.1 and
1.45 V at both ff_cold (which needs at least 0.69 V of drop) and ss_hot (at most 0.44 V). Each output
now has a resistor to vdda and one to vss, which holds the common mode near 0.8 of the supply:
1.13 to 1.41 V over the corners, for about 0.4 mA more.

Summer main pair offset
-----------------------
A main pair sized from 3.36 mV um (3.6 um2 a device at l = 0.3 um) gave 3.0 mV of pair sigma in the
kit's mismatch model, 3.4 mV for the whole summer. The pair went to 8 um2 a device at l = 0.5 um and
the load resistors were widened, because the resistor heads carry their own mismatch: 2.3 mV sigma
over 30 seeds at tt.

Summer pole
-----------
A w = 24, l = 0.3 main pair added enough drain and gate-drain capacitance to pull the summer pole to
2.15 GHz (74 ps) at ss_hot. It was redrawn as w = 16, l = 0.5 with two fingers on a shared drain:
2.32 GHz.

Control-block vectors
---------------------
Vectors made with ``let`` belong to the plot that was current, so they vanish from view after the
next ``op`` or ``tran``, and a measure run after ``.noise`` fails. The benches keep scalars across
analyses in ``set`` variables, and the bisection benches keep their bounds that way.

Node named gt
-------------
A node named ``gt`` cannot be printed in a control block, because ``gt`` is a comparison operator
there. The node was renamed.
