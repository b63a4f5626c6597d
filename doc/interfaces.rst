Block interfaces
================

Every block is a subcircuit in ``blocks/NAME.spice`` with the ports below, in this order. Buses are
written most significant bit first (``band3 band2 band1 band0``). Supplies are ``vdd`` and ``vss``
(0 V). The whole loop is ``top/bendiv.spice``, whose ports are::

    vdd vss ref en band3 band2 band1 band0 n3 n2 n1 n0 a1 a0 hold hold_hi
    icp3 icp2 icp1 icp0 fdiv refwin vc_low vc_high vctrl ck0 ck90 ck180 ck270

The control logic is ``rtl/bendiv_ctrl.sv``. It drives the top's logic inputs through the kit
buffers placed in the top and reads fdiv, refwin, vc_low, vc_high, vc_low_outer, vc_high_outer
and trk_end.

Ports
-----

========== ====================================================================== ===============
Block      Ports                                                                  Bias line used
========== ====================================================================== ===============
bias       vdd vss en nb_cml pb_cp nb_cp nb_vco                                   drives all four
vco        vdd vss tp tn vtune vtrk band3 band2 band1 band0 nb_vco                nb_vco
coil       tp tn vss                                                              none
vcobuf     vdd vss inp inn outp outn nb                                           nb_cml
prescaler  vdd vss inp inn mc mcb outp outn nb                                    nb_cml
cml2cmos   vdd vss inp inn out nb                                                 nb_cml
counters   vdd vss clk n3 n2 n1 n0 a1 a0 mc mcb fdiv                              none
refwindow  vdd vss ref refwin                                                     none
pfd        vdd vss ref div up upb dn dnb                                          none
chargepump vdd vss up upb dn dnb ref vctrl hold hold_hi icp3 icp2 icp1 icp0 pb nb pb_cp, nb_cp
loopfilter vctrl vss                                                              none
quadgen    vdd vss inp inn en nb ck0 ck90 ck180 ck270                             nb_cml
vcmon      vdd vss vctrl en vc_low vc_high vc_low_outer vc_high_outer             none (own bias)
tracking   vdd vss en vctrl hold vtrk trk_end                                     none (own bias)
========== ====================================================================== ===============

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
``n`` (5 to 8) and ``a`` (0 to 3) set the division M = 4n + a, from 20 to 34.
``refwin`` is the buffered reference delayed by 2.4 to 4.0 ns in rppd and cap_cmim sections between
kit buffers, for the lock detector's phase window. ``vc_low`` and ``vc_high`` are high while vctrl
lies below 0.30 V or above vdd - 0.30 V (within 40 mV, with about 19 mV of hysteresis), and
``vc_low_outer`` and ``vc_high_outer`` while it lies below 0.17 vdd or above 0.83 vdd. ``vtrk`` drives
the gate of the follower under the tracking varactor and sits at vdd/2 while ``trk_hold`` is high; ``trk_end`` is high once vtrk
has reached either end of its range.

Logic ports
-----------

============= ========= ===== ========= ==================================================
Port          Direction Width Domain    Meaning
============= ========= ===== ========= ==================================================
clk_ref       in        1               reference, 8.0 ns
rst           in        1               asynchronous reset, active high
fdiv          in        1               divider output, clocks the modulator
refwin        in        1               reference delayed about 3 ns, samples fdiv
vc_low        in        1     async     vctrl below the pump's window
vc_high       in        1     async     vctrl above the pump's window
vc_low_outer  in        1     async     vctrl below 0.17 vdd, used in lock
vc_high_outer in        1     async     vctrl above 0.83 vdd, used in lock
trk_end       in        1     async     tracking path at the end of its reach
reg_addr      in        3     clk_ref   register address
reg_wdata     in        16    clk_ref   write data
reg_we        in        1     clk_ref   write enable
reg_rdata     out       16    clk_ref   read data of reg_addr
en            out       1     clk_ref   bias and oscillator enable
band          out       4     clk_ref   oscillator band
icp_trim      out       4     clk_ref   pump gain code
hold          out       1     clk_ref   vctrl tied to vref
hold_hi       out       1     clk_ref   with hold, vctrl tied to vref_hi
trk_hold      out       1     clk_ref   tracking path held at its centre
n             out       4     fdiv      program count, M div 4
a             out       2     fdiv      swallow count, M mod 4
lock          out       1     both      loop locked
cal_fail      out       1     clk_ref   three attempts failed
============= ========= ===== ========= ==================================================

Registers
---------

All registers are on clk_ref. A write that is out of range, sets a reserved bit of ctrl, or goes to
status or to a reserved address is refused, sets bad_write and changes nothing else. The next
accepted write clears bad_write. A write of frac sends nint and frac to the modulator together as
one word, so nint is written first.

======= ======== ==== ================ ===== =========================================
Address Register Bits Field            Reset Notes
======= ======== ==== ================ ===== =========================================
0       ctrl     0    enable           0     starts the sequence, clearing it stops it
\       \        1    restart          0     strobe, reads 0
\       \        2    band_override_en 0     load band_override instead of searching
\       \        6:3  band_override    8
\       \        7    loop_gain_cal_en 1     0 keeps icp_trim at 5
\       \        15:8 reserved         0     a write with any set is refused
1       nint     4:0  integer part     26    23 to 30 accepted
2       frac     15:0 fraction         0     the write sends the word
3       status   0    lock                   read only
\       \        1    searching              band search or gain measurement running
\       \        2    cal_fail
\       \        3    bad_write
\       \        7:4  band
\       \        11:8 icp_trim
4 to 7  reserved                             read 0, writes refused
======= ======== ==== ================ ===== =========================================
