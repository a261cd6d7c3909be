Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in. Its figures come
from design runs of the bench it names (or, for the drawn DFE loop, of the loop_delay, kick and
trip-point benches on the extracted netlist, edited where an entry says so) on the design as it stood
then, not from a sign-off run; the sign-off figures are in the README and the design review.

Post-amplifier current ratio
----------------------------
A post-amplifier device at 0.3 of the TIA NMOS width drew 0.56 mA a side instead of 0.3 mA in its
block bench. At l = 0.15 um the post-amplifier drain sits at 1.6 V while the TIA NMOS sees about 0.7 V,
and drain induced barrier lowering raises the post-amplifier current. The width was cut to 8 um. The
TIA then came out at 14 um of NMOS instead of the 50 um that the block bench assumed, so in the
receiver the post-amplifier carries about 0.7 mA a side at tt, over its 0.3 mA budget. It was left
there, because a smaller current with larger loads would pull the post-amplifier pole under 2 GHz
against the summer's input capacitance, and the receiver stays well inside its power limit.

Summer output common mode
-------------------------
With a plain pull-up load and a PTAT tail, no single drop kept the summer output between 1.1 and
1.45 V at both ff_cold (which needs at least 0.69 V of drop) and ss_hot (at most 0.44 V). Each output
got a resistor to vdda and one to vss, which held the common mode near 0.8 of the supply: 1.13 to
1.41 V over the corners, for about 0.4 mA more. The divider was later replaced by plain 0.8 kohm
pull-ups at a lower current (see the summer output pole below), and the slicer was reworked for the
higher common mode that this gives (1.43 to 1.76 V).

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

TIA current source
------------------
The plan fed the TIA inverter through a PMOS current source. At ss_cold a 1 mA inverter needs 1.62 V
between its NMOS gate-source and PMOS source-gate voltages, which leaves 0.09 V of the 1.71 V supply,
and a current source with 0.15 V across it gives only half to three quarters of its saturated
current. The source was dropped and the inverter runs from vdda, as the plan allowed. The TIA current
now follows the corner (0.43 to 1.64 mA) instead of the PTAT reference.

TIA bandwidth
-------------
A plain inverter with a 7 kohm feedback resistor gave 840 MHz, because its open-loop gain of about 12
sees only about 300 fF at the input. A diode-connected inverter at the output sets the open-loop gain
to about 6 as a ratio of transconductances: 500 MHz and 6.1 kohm at tt, 464 to 514 MHz over corners.

Dummy trip point
----------------
A dummy drawn at a quarter of the TIA's width sat 11 to 25 mV off the TIA's trip point, so the offset
sink carried 2 to 4 uA too much. The kit's narrow-width terms and bins differ between the two widths,
and multi-finger devices (nf above 1) fail the kit's BSIM4 parameter check (Pclm negative). The TIA
is now four parallel unit devices and the dummy one, so both sit in the same bin.

Offset-loop OTA in triode
-------------------------
The OTA's NMOS input pair had 30 mV across it at ss_cold, because the post-amplifier outputs sit
within 0.1 V of vdda and the PMOS loads need 0.93 V. The input RC became a 200 kohm and 800 kohm
divider with 0.8 pF, which also brings the common mode down to 0.8 of the post-amplifier level. A
first OTA in moderate inversion gave only 21 dB of loop gain; the 50 um2 pair and 64 um2 loads give 39
to 41 dB at the block level and 44 to 47 dB in the receiver.

Offset sink noise
-----------------
A wide sink added 36 nA, because the 36 pF on its gate holds the gate at AC ground and the gate
capacitance shorts the degeneration above about 240 MHz. A small degenerated sink (2/1 um with
12 kohm) brings it to about 25 nA.

Offset-loop start-up
--------------------
With the small sink, start-up took 52 us at ss_hot, because the 1.2 Mohm resistor lets only about
1 uA charge the 36 pF. Two anti-parallel diode-connected NMOS across the resistor, off near balance,
bring it to 17 to 25 us in the receiver.

Dominant pole over 5 kHz at the fast corners
--------------------------------------------
30 pF gave 5.9 kHz with low resistance and capacitance. The capacitor went to 36 pF (4.85 kHz at
ff_cold).

Slicer hysteresis
-----------------
The first slicer repeated its last decision at 10 mV of input. The losing StrongARM output dipped to
0.85 to 1.05 V, which partly turned on the latch's opposite driver, and the latch's load on the slicer
output depended on its state: 3.35 mV of hysteresis between up and down ramps. A two-inverter buffer
with a low first threshold now follows each slicer output, which brought it to 0.36 mV for about
80 ps of slicer time.

Incomplete precharge at ss_hot
------------------------------
A 1 um precharge device could not recharge both a slicer output and the pair drain behind it within
the low half of the clock, and wrong decisions followed at 10 mV. The output precharge went to 3 um
and the pair-drain precharge to 2 um.

NAND latch speed
----------------
A NAND SR latch took 222 ps at tt to bring q and qb within 50 mV of their rails, because they switch
one after the other into about 25 fF each. The latch now sets q straight from the slicer's set output
and qb through one inverter, with a weak cross-coupled keeper.

Slicer offset
-------------
The slicer's input pair of 2.4 um2 a device gave 5.4 mV of sigma at its own input, because the kit's
nfet_01v8 mismatch at l = 0.15 um is about 1.75 times the 3.36 mV um that the plan took. With the
summer, the offset at the summer input was 4.88 mV over 30 seeds at tt, under the 5 mV limit but over
the 3.5 mV target.

Decision seen on the losing output
----------------------------------
A bench that took the decision from a slicer output crossing half the supply counted the losing
output's dip as a decision, which gave a false offset. The benches take the decision from the
difference of the two outputs at the end of the evaluation, or from dout.

Kickback from the slicer and latch onto the summer output
---------------------------------------------------------
In the first DFE loop the summer outputs took common-mode kicks of about 130 mV at the clock edge and
at precharge, and q overshot its rail by 60 mV during precharge, which moved the tap current and put
an 8 mV differential kick on the slicer input just before the next sampling instant. At ss_cold the
summer output reached 90% of its tap step only during this kick, 640 ps after the clk pin edge, and at
tt the transistor eye of the PRBS7 run was 146 mV where the pulse response gave 226 mV.

Pulse response with a running clock
-----------------------------------
With the clock running, the slicer's feedthrough sits on the pulse response and biases every cursor
by the same amount, which the peak distortion sum counts as ISI. The prbs bench now subtracts an
identical run with 0s alone.

ngspice control language
------------------------
A space-separated list of expressions after ``wrdata`` is read as one expression where a later
vector starts with a minus sign, so ``wrdata f v(a) - v(b) -i(v1)`` writes two columns instead of
three. The benches build each column with ``let`` first. Noise plots do not restart at ``noise1``, so
a bench selects them with ``setplot previous`` or reads the totals right after the analysis.

Latch output overshoot during the slicer restore
------------------------------------------------
The slicer's set output was restored through a 1.5 um device whose edge reached into the next sample,
and the latch's pull-up coupled it into q, which rose 60 mV above the rail and moved the tap current.
The set and reset outputs are now NAND gates of the clock and the StrongARM outputs, so they return high
as the clock falls, and gated keepers hold q and qb.

Summer output pole
------------------
The 1.4 kohm divider loads with the slicer input pair's channel capacitance in evaluation gave a 74 to
115 ps pole, so the tap step ran into the precharge kick. Plain 0.8 kohm pull-ups at 0.22 mA a side
give 30 to 50 ps and save the divider's 0.4 mA.

NAND latch tried again
----------------------
A NAND SR latch coupled 250 mV from q into qb through the 8 um stack gate, a tap kick of the wrong sign
that cost 30 ps. The latch went back to direct drivers with gated keepers.

Slicer offset at the higher input common mode
---------------------------------------------
With the summer's output common mode now about 0.2 V under vdda, a 12 um slicer tail pulled the pair
drains down before the input pair had gain, and the offset sigma rose to 4.6 mV. A 4 um tail and a
summer gain of 1.38 bring it to 3.4 mV over seeds 1 to 30 at tt, with the input pair at w = 16,
l = 0.3 um.

Metastable latch in the offset bench
------------------------------------
For some seeds of one variant the latch's operating point sat at q = qb = 0.82 V and resolved during
the run, sharing charge with the floating tap node: up to 10 mV of error in the bisection. The offset
bench now sets the latch state at the operating point.

Charge-cancelling devices that over-corrected
---------------------------------------------
Dummies meant to cancel the coupling from the slicer's set output into q over-corrected (q fell 68 mV),
because the set output couples while the pull-up is still on and the inverted node moves one gate later.
They were removed. A MIM capacitor from the clock to the slicer inputs, meant to cancel the clock kick,
was removed too, because the clock edge leads the pair-drain swing by about 50 ps.

Mismatch draws across variants
------------------------------
Adding or removing a device moves the order of the random draws, so the offsets of one seed cannot be
compared between two variants of a block. Variants are compared by their 30-seed sigma only.

Offset sigma between two draws of the same design
-------------------------------------------------
Driving the summer through the real post-amplifier instead of two resistors changed the order of the
mismatch draws, and the summer-plus-slicer sigma over the sign-off's 30 seeds moved from 3.12 mV to
4.16 mV with no change to either block. With 30 samples a sigma estimate carries about 13% of its own
spread, so the figure is read as about 3.5 to 4 mV: under the 5 mV limit, at or over the 3.5 mV target.

Summer loads at 0.4 kohm
------------------------
Halving the summer loads to 0.4 kohm at twice the current took the slicer kick from 32% to 21% at tt,
but the summer stage was still less than 3 dB down at 20 GHz at ff_cold and ff_hot. The ac bench then
swept only to 20 GHz, so its pole measure found nothing and the transimpedance and bandwidth rows had no
value. The loads went to 0.5 kohm at 0.38 mA a side (pole 12 to 13 GHz at the fast corners, 23% kick at
tt), and the ac sweep now runs to 100 GHz.

Summer gain against compression
-------------------------------
A summer gain of 1.6 to 1.9, from a wider pair, compressed a 150 mV input by 6 to 9% at tt. The
differential output cannot pass twice the load drop, and the slicer's common mode holds that drop to
0.19 V at tt and 0.13 V at ff_cold. More degeneration with more gm gave about the same compression at
the same gain. The gain was set to 1.5 (4.6% at tt). At 150 mV the cold corners reach 8.5% (ss_cold) and
10.2% (ff_cold), against 7.1% and 8.4% before.

Wide summer pair
----------------
A pair of 24 um2 a side brought the summer-plus-slicer sigma to 2.6 to 3.0 mV over 30 seeds at tt, but its
drain capacitance raised the summer segment of the loop delay from 49 to 62 ps at ss_hot and its gate
capacitance pulled the post-amplifier pole to 1.6 to 1.8 GHz at tt. The pair was kept at 16 um2 a side:
3.17 mV, with the post-amplifier pole at 2.24 GHz at tt.

Design runs without the sign-off's ngspice settings
----------------------------------------------------
The sign-off runs ngspice with ``set ngbehavior=hsa``, and the design runner and the prbs bench did not.
The same ac deck at ff_hot gave a post-amplifier pole of 2.60 GHz without the mode and 2.67 GHz with it.
Every project run now writes the sign-off's settings into its run folder.

Tap DAC diode of another width
------------------------------
A w = 5.5 um diode mirrored into w = 1 um units left each unit short of its share, because of the
narrow-width terms, and the tap LSB moved with the corner (0.88 mV at ss_cold). The diode is now four
w = 1 um units, so the ratio is exact: 0.88 to 1.70 mV over the corners.

Channel routing out of symmetry
-------------------------------
The first drawing of the DFE loop routed every net in metal2 channels by a left-edge packing, which put
the slicer's dp and dn, and outs and outr, at different depths in their channels. The extracted loop had
17.1 against 14.4 fF on dp and dn and 1.3 fF more clock coupling on outs than on outr, and its trip point
sat 18.7 mV off at tt: the slicer moves about 9 mV for 1 fF on one pair drain. The slicer, latch and summer
are now drawn as mirrored halves, each half routing the other half's nets under an alias, and the nets
change sides in balanced metal4 crossovers. The extracted slicer's mirror nets then match to 0.1 fF.

Extracted wiring on the slicer
------------------------------
The first extraction put 15 to 24 fF of wiring on dp, dn, outs and outr, against the 1 to 3 fF that the
schematic carried, and the loop took 690 ps at tt and did not decide at ss_hot. Most of it is metal2
channel tracks and the thick metal3 risers beside each other. The slicer was folded onto two rows, so
that its risers span one row, and the risers keep 1.05 um apart.

TIA bandwidth over crossings
----------------------------
Over 60 crossings of process, poly, supply and temperature the chain bandwidth ran from 340 to 669 MHz,
against 458 to 498 MHz at the five corners. The bandwidth goes as (1 + A)/(Rf Cin), and two effects added
to the poly corner. The inverter's drain conductance at l = 0.15 um rose with its current, so the open-loop
gain fell from 6.4 at ss, 1.71 V, -40 C to 4.9 at ff, 1.89 V, 85 C. The 0.35 um feedback strips took the
kit's poly width shift with the transistor corner, about 3% of their value each way. The inverter went to
l = 0.25 and 0.6 um with loads at 1 and 1.5 um, which hold the gain between 5.5 and 6.1, and the feedback
resistor became one 1.41 um strip. The crossings now span 359 to 528 MHz. What remains is the poly corner
itself (a factor of 1.34) and the resistor's temperature coefficient (1.06).

TIA load at the inverter's own lengths
--------------------------------------
Loads drawn at the inverter's lengths and narrower by the gain ratio were meant to make the gain a plain
width ratio. The gain still ran from 7.3 to 5.8 over the extremes, because the inverter's drain
conductance then took a larger share of the output conductance. Longer loads at 1 and 1.5 um were kept.

MIM capacitor for the supply share at the TIA input
---------------------------------------------------
A 42 fF MIM capacitor from iin to vdda flattened the TIA's supply response, but it moves with the capacitor
corner, and so together with the poly, and the bandwidth spread over crossings grew from 1.44 to 1.50. A
PMOS gate in inversion does the same job and follows only the oxide thickness.

Reference filter split alone
----------------------------
Splitting the dummy's filter capacitor between vdda and vss matched vtia's supply ratio at 1 MHz only.
Above 100 MHz the TIA loop gain falls and the input node sits nearer vss than the trip point does, so vtia
followed vdda at 0.56 at 300 MHz at tt against 0.39 at 1 MHz. The PMOS gate from iin to vdda brings the
TIA's ratio to 0.37 to 0.42 from 1 to 300 MHz at the five corners.

Supply ratio at the cold low-supply crossings
---------------------------------------------
The TIA's supply ratio spans 0.31 to 0.43 over crossings and frequency, while the reference split is a
fixed 0.4. ss at -40 C wants more supply share at the input near 300 MHz and fs at 1.71 V and -40 C wants
less, so 13 of 65 crossing runs exceed 0.1 V/V near 300 MHz, worst 0.31 at fs, high poly, 1.71 V, -40 C.
The five corners are at 0.078 or less and no single size serves both ends.

First postcursor over the tap DAC's range at ss_cold
----------------------------------------------------
With the narrower bandwidth spread the slow corners, which carry high poly, sat at 381 MHz. ss_cold also has
the most gain and the smallest tap LSB (0.95 mV, because the DAC current is PTAT), and its first postcursor
came to 34.7 mV against a 29.4 mV full scale: the model chose code 31. A 4.3 kohm resistor between pa_p and
pa_n took a fifth off the post-amplifier gain without moving its common mode, and a 1.5% shorter feedback
strip raised the slow corners to 387 MHz. The postcursor is now 26.2 mV and the code 28.

Offset-loop OTA tail in triode
------------------------------
The 2/4 um tail sat 33 mV from triode at ff_hot and 70 mV inside it at ff with high poly at 85 C, where the
post-amplifier outputs, and so the OTA's input common mode, are lowest. The tail and its mirror diode went
to 16/4 um, for a vdsat of 0.13 V and at least 103 mV of margin over the crossings.

Slicer kickback at the sampling instant
---------------------------------------
As the tail fell, the 16/0.3 um input pair formed its channels and took gate charge from the summer
outputs in proportion to the input, and its gate-drain overlap took more as dp and dn split. The slicer
input difference dipped by 30 to 37% for about 40 ps. Two 20/0.3 um cancellation devices were made to hold
the same charge while ck is low and hand it back through a 150 ohm resistor from ck, and overlap-only 6 um
devices with their gates on the opposite drain to cancel the gate-drain part. Both held the kick under 8% on
the schematic and were removed once the loop was drawn (see the cancellation in the drawn cell, below).

Cancellation driven through inverters
-------------------------------------
Cancellation devices driven from ck through two inverters released their charge about 50 ps after the
tail had fallen, and the kick stayed at 17 to 28% at tt. A resistor from ck brings the release close
enough to the tail's fall.

Drain-switched input pair
-------------------------
Switches between the input pair and dp and dn kept the channels formed through precharge and cut the kick
under 2%, but the pair then worked in triode during integration with little gain, and the offset sigma
rose to 36 mV over 20 seeds.

Slicer hysteresis through the tap pair
--------------------------------------
From the opposite previous decision the first slicer needed 0.9 mV at ss_hot, although 0.08 mV was enough
with the tap off. The slicer's common-mode kick at the sampling edge moves the drain of whichever
1/0.15 um tap device is on, so its current changes and the summer outputs step towards the previous
decision. With the cancellation the kick went up instead, and 0.9 to 1.6 mV favoured a changed decision.
The cancellation is gone from the drawn cell; what limits the smallest input there is the decision window
(below).

Longer evaluation at ss_hot
---------------------------
A clock buffer that kept ck high about 90 ps longer at ss_hot left dp nearly 0.4 V and sb 0.7 V under the
rail at the next edge, because the precharge already needs most of the low half there.

Loop delay held back by the precharge kick
------------------------------------------
When ck falls, the precharge moves the summer outputs by about 230 mV common mode and 5 to 10 mV
differentially. If the tap step has not reached 90% by then, the loop delay grows by 60 to 130 ps: inner
wire loads alone took the first slicer from 541 to 635 ps at ss_hot.

Light latch keepers
-------------------
1 um keepers were 20 ps faster at ss_hot, but q overshot its rail by 80 mV as sb recovered, and the summer
output at the next sample moved by 4.4 mV in the disturbance bench. 2 um keepers give 57 mV and 3.5 mV.

Cancellation and neutralising devices in the drawn cell
-------------------------------------------------------
In the first extraction of the drawn loop the cancellation's release moved with the wiring: the kick was
0.7% at tt, 34% at ss_hot and not measured at ss_cold, where the decision came after the window, and the
loop took 827 ps at ss_cold against 720. The kick bench at ss_hot also showed the summer outputs never
settling within a period, because the clock buffer's slow fall left ck low for about 250 ps. In the
extracted netlist, without the cancellation devices the loop took 769 ps at ss_cold; without the
neutralising devices as well, and with the first inverters' PMOS at 6 um, 651 ps. The neutralising
devices put their drain diffusion on the summer outputs and doubled the common-mode charge that reaches
them as dp and dn precharge, which held the tap step back. Both sets went out of the slicer.

First inverter threshold at ss_cold
-----------------------------------
With a 3 um PMOS against a 2 um NMOS the first inverter after each StrongARM output switched so low at
ss_cold that sn rose 180 ps after outs had crossed half the supply. A 6 um PMOS took 35 ps off the loop
there and still switches below the winning output's dip to about 1 V.

Regenerative pair at 4 um
-------------------------
The losing output slews through its regenerative NMOS once the pair drains are down. At 6 um the loop
delay of the extracted cell fell by 22 ps at ss_hot.

Tap-pair crossover beside ck
----------------------------
The metal4 crossover of outp in the tap-pair row landed 0.36 um above the ck track that crosses the
slicer, so ck coupled 0.36 fF into outp and 0.22 fF into outn. Setting the two equal in the extracted
netlist moved the trip point by 0.9 mV at ss_cold: the slicer moves about 0.45 mV for 0.07 fF of
unequal clock coupling on its inputs. The crossovers now run below the row's tracks, and ck couples
0.55 and 0.57 fF into the two inputs.

Set output beside the slicer input
----------------------------------
The sb riser stood 1.05 um from the outp riser, and rb from outn: 0.74 fF from sb into outp against
0.20 fF into outn. Each decision's fall of sb pulled outp about 9 mV down at the end of the kick
window, and the kick read 12.2% at ss_hot. A vss riser now stands between them (0.27 against 0.17 fF),
and the kick came to 2.1% at ss_hot in the design run of the kick bench.

Risers of the regenerative outputs spread apart
-----------------------------------------------
outs and outr couple 6.3 fF, partly through their metal3 risers, which run side by side the height of
the slicer in each half. In the extracted netlist, without that coupling the slicer was 46 ps faster at
ss_hot and its decision window at ss_cold shrank from 2.7 to 0.7 mV. Risers kept 2.8 um from their
complements took the coupling to 3.4 to 4.0 fF, but the risers then landed far from their pins, the
total on each output grew from 21.4 to 26 fF, the loop became 15 ps slower and the trip point moved
0.75 mV. They went back to 0.9 um. The rest of the coupling is at the cross-coupled devices themselves.

Decision window at the slow corners
-----------------------------------
The smallest input that flips q from the opposite decision is the trip offset plus half a window in
which the StrongARM has not resolved when ck falls: the precharge then erases it and the latch keeps
its state. In the extracted cell alone the two trip points were -0.1 and -0.7 mV at tt and +2.1 and
-3.1 mV at ss_cold. The slicer regenerates with a time constant of about 90 ps at the slow corners, so
each halving of the window needs about 60 ps more evaluation. A clk pin pulse 200 ps longer brought
ss_cold to +0.4 and -1.9 mV; set and reset held until the slicer outputs recover (sb as the plain
inverse of sn), +1.7 and -2.4 mV for 14 ps more loop delay. A longer evaluation is paid for out of the
precharge, which already needs most of the low half at ss_hot (see longer evaluation at ss_hot), so
neither went in. A 0.1 mV window needs a time constant near 35 ps.

Loop delay margin in the drawn cell
-----------------------------------
The drawn loop meets 720 ps with about 20 ps to spare at ss_hot. Of the changes tried on the extracted
netlist, a 9 um slicer tail took 20 ps off at ss_hot but raises the offset, which is why the tail is
small; three times wider equalisers and a clock that stays high 80 to 150 ps longer gained 0 to 14 ps.
The tap step then ends 90 ps after the latch, which is the summer's own settling through its 0.5 kohm
loads; halving them took the loop to 630 ps at ss_cold but cost a quarter of the summer gain.

Tap polarity fault on the schematic alone
-----------------------------------------
Once the receiver benches simulated the extracted DFE loop, the planted fault that swaps the tap pair's
outputs in the summer schematic no longer reached them, and the tap polarity row passed. The fault now
makes the same slip in the drawing too, which LVS then matches, so only the row can catch it.

PRBS bench on the schematic loop
--------------------------------
The prbs bench is a command bench, and its list of blocks named the DFE loop's children (summer, tap
DAC, slicer, latch and clock buffer) rather than the drawn loop, so its decks simulated the loop from
its schematic while every plain bench simulated the extraction. The PRBS7 figures of the drawn loop's
first sign-off were therefore schematic figures: at tt an eye of 153 mV at the sampling instant,
6.59 mW and tap code 14. The bench now lists the drawn loop and its decks no longer include the loop's
schematic; the tap weights still come from the summer and DAC schematics, at DC, where the wiring
capacitance changes nothing. On the extracted loop at tt the eye is 174 mV and the power 7.37 mW with
the same code. The slicer's dip at the sampling instant is smaller on the drawn cell (about 9%) than on
its schematic (about 24%), because the drawing balances the clock and set and reset coupling into the
two inputs.

Cursor cross-check with a running clock
---------------------------------------
The transistor pulse run kept the clock running and took off a run of 0s alone, which removes the clock
feedthrough but not the slicer's kick, because the kick scales with the input. The kicks fall at the
clock's own instants, not at the model's cursors, and bent the pulse's falling edge: at tt its first
postcursor read 20.2 mV against 18.1 mV from the model. With the clock held still the pulse is the linear
response that the model describes, 17.9 mV, and the kick is carried on its own as the sampling gain.

Post-amplifier load as the model's fault
----------------------------------------
A planted fault with the post-amplifier's load resistors at half their length was meant to move the
model's cursors and fail the transimpedance row. The differential load in parallel carries part of the
gain, so the post-amplifier went from 1.49 to 1.06 at tt and the transimpedance only to 75.0 dBohm at
ff_hot, inside every row. The model's fault became the TIA placed with three of its four fingers, whose
bandwidth falls to 317 MHz at ss_hot (``ac`` bench, schematic front end).

Offset sink range
-----------------
The small degenerated sink (2/1 um over 12 kohm) ran out of gate drive at a mean photocurrent of 30 to
40 uA: at 50 uA the slicer input sat 11 to 79 mV off zero over the corners, and a 200 uA pp input at a
100 uA mean could not be run. An 8/0.5 um sink over 4 kohm held the slicer input within 2.3 mV at a
100 uA mean at every corner (operating point sweeps of the receiver), but its drain capacitance upset
the TIA's supply split and the vdda-to-slicer gain rose from 0.084 to 0.116 at ss_cold, over its 0.1
limit. The sink is now 3/0.2 um over the same 4 kohm: within 5.2 mV at a 100 uA mean at ss_hot and
2.7 mV at ss_cold, and 0.088 of supply gain at ss_cold. Its noise share rose from 23 to 34 nA at tt and
the input noise from 82 to 86 nA (``noise`` bench), the offset loop's phase margin fell from 86 to 78
degrees at ss_cold, and start-up got faster (18 us at ss_cold).

Incomplete precharge at ss_cold in the drawn loop
-------------------------------------------------
Once the prbs bench ran through the extracted loop, ss_cold gave 54 errors of 127. The clock buffer
holds ck low for only about 200 ps there, and the slicer's precharge devices (3 um on the regenerative
outputs, 4 um on the pair's drains) did not bring back the wiring-loaded nodes in that time: the
losing output of the last decision was still 0.2 V below the other when the next evaluation began,
and the slicer repeated the last decision against 100 mV of input. The precharge devices went to 6 and
8 um, which balances the nodes within 20 mV at the next edge. With only those devices widened in the
extracted netlist, the receiver's loop delay moved from 696 to 679 ps at ss_hot, its summer segment
24 ps shorter.

Slicer outputs stalling near 1 V at the slow corners
----------------------------------------------------
In the extracted loop at ss_cold both StrongARM outputs fell together to about 1.0 V and then parted
slowly: the slicer took 375 ps with 10 mV, 437 ps with 5 mV (a regeneration time constant near 90 ps),
and did not decide 1 mV before ck fell. At 1.0 V a regular NMOS of the regenerative pair has about
0.2 V of overdrive, and a regular PMOS at a source-gate voltage of 0.9 V carries 5 uA where an LVT one of
the same width at l = 0.35 um carries 38 uA. Widening the regular PMOS pair to 4 um changed nothing. The
regenerative NMOS went to LVT (first 8, then 10 um), the regenerative PMOS to LVT at 2/0.35 um and the
first inverters' PMOS to LVT at 6/0.35 um, which lifts their threshold so that the losing output is seen
early, and the tail went from 6 to 12 um. With 10 mV at ss_cold the slicer segment came to 276 ps and
the loop to 580 ps, and from 10 to 5 mV the time constant fell to about 35 ps (loop_delay runs of the
edited extraction).

Both sides of the slicer firing at a small input
------------------------------------------------
At ff_hot the winning output dips to about 0.9 V before it recovers, and further for a small input.
With 1 or 2 mV at the slicer both first inverters passed their threshold, sb and rb fell together, and
the latch sat with q and qb near 0.3 V until ck fell (the latch segment read 680 to 740 ps). The landed
slicer did the same at 1 mV, with its lower inverter threshold. A third series device in each output
gate, driven by the other gate's output, cured it but cost 25 ps at ss_hot, and its crossing wires took
the drawn loop from 646 to 673 ps. A cross-coupled pair of 2/0.15 um LVT NMOS on sn and rn, so that the
first to rise holds the other down, decides 1 and 2 mV cleanly at ff_hot (450 ps) for about 10 ps at
ss_hot; a 1 um pair still let both fire at 1 mV.

Last decision still present at the next edge
--------------------------------------------
With the clock running at ss_cold, the losing output of the last decision was 160 mV under the other
and sb only at 0.9 V when the next clk edge arrived. The clock buffer's falling edge took about 200 ps,
so ck was high for 530 ps of the 800 ps period and the precharge had about 270 ps. The buffer's first
PMOS went from 8 to 16 um and its second NMOS from 10 to 20 um, the output equaliser from 1 to 4 um and
the set and reset pull-ups from 3 to 6 um. At the next edge the outputs then differed by 0.7 mV and sb was
at the rail, and the earlier precharge did not slow the loop (607 ps at ss_cold against 617 ps before).
The first stage later went back to 8 um, because the earlier precharge caught the tap step before its
band (precharge kick after the tap step, below); the other devices stayed.

Slicer kick from unequal wiring
-------------------------------
After the slicer was resized, the kick bench read 9.7% at tt and 10.0% at ss_hot. In the extracted
netlist ck reached outn 0.035 fF more than outp, a 1.8 mV dip as ck rose, and sb reached outp 0.1 fF
more than outn, a 2 mV dip as each 1 was decided. Setting the sb coupling equal in the netlist brought
ss_hot to 8.0%. The slicer's input crossovers moved under the gate tracks and the tap pair's crossovers
1.4 um lower: ck now reaches the inputs within 0.024 fF and sb within 0.013 fF, and the kick reads 4.4
to 8.0% at the five corners (kick bench design runs) and 11.1% at ff, high poly, 1.89 V, -40 C.

Double-tail latch in place of the StrongARM
-------------------------------------------
A double-tail latch (an input stage with its own 4 um clocked tail and precharged drains, and a
cross-coupled latch on a 48 um PMOS head driven from ck inverted, reset through NMOS driven by the input
stage's drains) was tried in the extracted loop with the StrongARM's devices taken out and 15 fF of
estimated wiring on each of its inner nodes. It decided 10 mV in 221 ps at ss_hot against the
StrongARM's 336 ps (loop 513 against 646 ps), resolved 1 and 2 mV with exactly one of sb and rb falling
at every corner tried, and reset within 3 mV by the next edge. Its offset was 4.9 mV sigma at the slicer
input over 10 seeds at tt against 2.7 mV for the StrongARM on the same slicer-only bench, mostly from
the latch stage, because the input stage hands over before it has much gain. Its input pair ends the
evaluation in triode and draws charge from the summer outputs: the kick was 15 to 20% at ss_hot, ss_cold
and ff_hot against 5 to 7%. Neutralising devices made the kick worse (23 to 39% at ff_hot) and a cascode
on the pair cost 36 ps for 20 to 27%. The StrongARM stays; the latch was not drawn.

Loop delay end point and the running clock
------------------------------------------
The delay benches took the end point as the first crossing of 90% of the tap step, and each timed one
clock edge from a latch state set by an initial condition. With the end point as the last entry into
the band of 10% of the step, read against the value at the next sampling instant, the receiver's loop
delay (``dfe_delay``, extracted loop) moved as below, and the drawn cell alone (``loop_delay``) within
3 ps of it. At ss_cold the step is only about 60% done when ck falls, and the precharge kick then holds
the summer output outside the band until about 810 ps. At the other corners the output is inside the
band before ck falls. The kick alone keeps it outside the band until 690 to 810 ps at every corner
(``settled_ps``).

.. list-table::
   :header-rows: 1

   * - corner
     - first crossing of 90%, ps
     - last entry into the band, ps
     - running clock, ps
   * - tt
     - 541
     - 548
     - 544
   * - ss_hot
     - 683
     - 687
     - 704
   * - ss_cold
     - 685
     - 811
     - no decision
   * - ff_cold
     - 390
     - 390
     - 387
   * - ff_hot
     - 448
     - 452
     - 447

In the running case a first edge one UI earlier makes the opposite decision for real. At ss_cold the
timed edge then decided 0 against 9.7 mV at its ck edge, in the receiver and in the cell alone, and
the smallest input that flips q from such a decision (``min_input``) came to 12.5 mV in each direction,
against 3.36 mV from an initial condition. At tt it is 0.88 mV up and 1.18 mV down, against 0.64 mV,
and 0.1 mV past the down threshold q was still 16% of the supply from its rail at the next clk pin
edge (``q_level_pct``). Over 10 mismatch seeds at ss_cold the isolated edge took 729 to 817 ps, and
one seed did not decide 1 against 10 mV. The first-crossing column comes from design runs of the
benches before this change, the others from design runs of the benches as they stand (``signoff sim``
at each corner, nominal devices except the mismatch run). These runs are of the slicer before its
rework; the entries below give the figures after it.

Precharge kick after the tap step
---------------------------------
With the end point as the last entry into the band, the reworked slicer first read 741 ps at ss_cold and
695 ps at tt. Its faster ck fall (first clock stage at 16 um) started the precharge while the tap step
was still 5 to 10 mV short of its final value, and the precharge pushed the summer output another 5 to
8 mV in the step's direction, so the output left the band again for about 100 ps. About half of that
push comes through the tap pair: with the tap off it was 3 mV. Wiring was not the cause, because with
every coupling capacitor on outp and outn taken out of the netlist it was still 7.8 mV, and a
pair-drain equaliser four times wider changed nothing. The first clock stage went back to 8 um, so ck
falls about 75 ps later, the pair-drain precharge went from 8 to 5 um, which softens the push, and the
input pair went to l = 0.18 um (next entry), which decides sooner. The drawn loop then took 683 ps at
ss_cold and 676 ps at ss_hot (loop_delay runs), with the output inside the band before ck falls at every
corner. Earlier precharge and in-band settling pull against each other here: with ck 100 ps later still,
the ss corners lost their reset and the running case did not decide.

Offset of a short input pair
----------------------------
At l = 0.3 um the slicer's pair took the loop to 719 ps at ss_cold with the later ck fall above. At
l = 0.15 um it took 665 ps and kicked at most 8%, but the summer-plus-slicer offset rose to 5.42 mV
sigma over the 30 seeds, and still 5.09 mV with the tail cut from 12 to 9 um. On the same draws a wider
short pair helped the offset and hurt the kick (w = 24: 3.3 mV, 13.9% at ff_cold; w = 20: 3.4 mV and
10.4 to 11.3%), and a longer one helped both (l = 0.22: 3.2 mV, 6.2%, but 704 ps at ss_cold). The pair is
16/0.18 um with a 9 um tail: 3.5 mV on those draws, 4.21 mV on the drawn cell's own (the offset row's
design run), 7.5% of kick at ff_cold and 683 ps. The sigma over 30 seeds moved by more than 1 mV between
two draw orders of one design, so variants were compared on one set of draws.

Three pushes after the tap step
-------------------------------
With the end point as the last entry into the band of the settled step, read once the output has
stopped moving, the receiver's loop took 783, 819 and 915 ps at ff_hot, tt and ss_cold, and a decision
to 0 was 40 to 50 ps slower than a decision to 1 (``dfe_delay`` on the extracted loop of commit 1283e44). The tap
step entered its band in time, and the summer output left it again after ck fell. Runs of the extracted
netlist at ss_cold, code 16, a decision to 1, with one path cut at a time, gave 872 ps as drawn, 852 ps
with the slicer's inputs driven from ideal copies of outp and outn, 806 ps without the wiring from the
slicer's first-inverter outputs (sn, rn) to outp and outn, 771 ps with both, and 526 ps with the tap
gates also clamped to the rails. Three pushes of similar size were each enough on their own: the
StrongARM's precharge through its input pair, sn and rn reaching outp and outn unequally (0.45 fF more
of sn on outp, 0.93 fF more of rn on outn), and q and qb overshooting their rails by 40 to 60 mV as sb
and rb return high, which the tap pair passed on. A preamplifier now drives the StrongARM, the tap gates
follow q and qb through inverters, and outp and outn no longer run beside any net of the slicer or the
latch in the drawing.

Slower set and reset pull-ups
-----------------------------
Pull-ups of 3 um on sb and rb, in place of 6 um, halved the overshoot of q and qb, and in runs of the
extracted netlist with the preamplifier and cascode added every case came inside its band, but at
ss_cold sb was still 0.36 V short of its rail at the next clk edge. The pull-ups stayed at 6 um and the
tap drivers went in instead.

Tap step overshoot at small codes
---------------------------------
With the pushes gone, the tap step itself overshot its band at the small codes of the fast corners, by
up to 3.6 mV against a 1.9 mV band at ff_hot, code 7. The tap pair's tail carried about 30 fF (the DAC's
switches, the drains of its units and a 48 um wire), which the 1 um tap device recharged as its gate
settled, and neutralising dummies of the tap devices' own width, twice their gate-drain overlap, gave
the step a lead. A cascode at the DAC's output, 4 um tap devices and dummies of half that width brought
the overshoot under 1 mV (design runs of the extracted loop with the new devices added).

Tap drivers on long wires
-------------------------
The first drawing put the tap row in the summer's column, so tq and tqb ran about 40 um from the latch.
Their 3/1.5 um drivers took about 150 ps to raise tq at ss_cold, the other gate was already low, and the
tail starved: a decision to 1 took 742 ps. The tap row moved to the foot of the latch's column and the
drivers to 6/3 um, which gave 609 ps at ss_cold and 638 ps at ss_hot, but at ss, low poly, 1.71 V, 85 C
the model's code 6 took 700 ps: tqb fell before tq rose, the tail dipped by 100 mV, and its recovery
carried the step 2.1 mV past its settled value, against a band of 1.6 mV (``make loop-crossings``). Wider driver PMOS let the rising
gate lead, but loaded q and qb, so a decision to 0 lost 30 ps at the ss corners, because the latch's 6 um
pull-ups raise q and qb far more slowly than its pull-downs lower them. The pull-ups went to 10 um and
the drivers to 10/3 um: 622 ps at ss_hot, and 685 ps at that crossing, where the tail still dips enough
to carry a code-6 step past its band (``dfe_delay`` runs and ``make loop-crossings`` on the drawing that
landed).
