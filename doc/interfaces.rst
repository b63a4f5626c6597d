Block interfaces
================

Every block is a subcircuit in ``blocks/NAME.spice`` with the ports below, in this order. Buses are
written most significant bit first (``band3 band2 band1 band0``). Supplies are ``vdd`` and ``vss``
(0 V). The whole loop is ``top/bendiv.spice``.

Ports
-----

========== =============================================================== ============================
Block      Ports                                                            Bias line used
========== =============================================================== ============================
bias       vdd vss en nb_cml pb_cp nb_cp nb_vco                              drives all four
vco        vdd vss tp tn vtune band3 band2 band1 band0 nb_vco                nb_vco
coil       tp tn vss                                                         none
vcobuf     vdd vss inp inn outp outn nb                                      nb_cml
prescaler  vdd vss inp inn mc mcb outp outn nb                               nb_cml
cml2cmos   vdd vss inp inn out nb                                            nb_cml
counters   vdd vss clk n2 n1 n0 a1 a0 mc mcb fdiv                            none
pfd        vdd vss ref div up upb dn dnb                                     none
chargepump vdd vss up upb dn dnb ref vctrl hold hold_hi icp3 icp2 icp1 icp0 pb nb   pb_cp, nb_cp
loopfilter vctrl vss                                                         none
quadgen    vdd vss inp inn en nb ck0 ck90 ck180 ck270                        nb_cml
========== =============================================================== ============================

Bias lines
----------

``nb_cml`` and ``nb_vco`` are gate voltages of diode-connected nMOS references. One unit device,
``sg13_lv_nmos w=4u l=0.5u ng=1`` with its source on ``vss`` and at least 0.25 V across it, sinks
50 uA at typ_1p20V_25C (51.5 uA at 0.5 V and 62 uA at 1.2 V across it, so a tail that sits high
draws more). A consumer that needs k times 50 uA uses ``w=4k u l=0.5u ng=k``.
``nb_cml`` carries the V/R current (a fixed fraction of vdd across rppd), so swings on rppd loads
hold over corners. ``nb_vco`` carries the beta-multiplier current. ``pb_cp`` and ``nb_cp`` are
private to the bias block and the charge pump.

Signal levels
-------------

============================= ==========================================================
Signal                        Level
============================= ==========================================================
tp, tn                        LC tank, common mode 0.67 to 0.85 V, about 1 V differential
CML (vcobuf, prescaler out)   rppd loads to vdd, 0.3 to 0.45 V single-ended swing
clk, fdiv, mc, mcb, up, dn    CMOS, rail to rail
logic inputs                  CMOS from kit buffers (sg13g2_buf_1) placed in top/bendiv.spice
============================= ==========================================================

Control codes
-------------

``band`` selects the capacitor bank, band 0 being the lowest frequency. ``icp_trim`` scales the
pump current as 0.5 + 0.1 x code (code 5 gives the nominal 50 uA, code 15 gives 2.0 times).
``hold`` ties vctrl to vref (0.35 V), and with ``hold_hi`` also asserted to vref_hi (0.80 V).
``n`` (5 to 7) and ``a`` (0 to 3) set the division M = 4n + a.
