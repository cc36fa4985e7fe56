*------------------------------------------------------------------------------
* gain_net.spice  feedback divider and mode switches of the EEG setting
*------------------------------------------------------------------------------

.subckt gain_net vdda vssa out fb vcm eeg eeg_b

*------------------------------------------------------------------------------
* Divider units
*------------------------------------------------------------------------------

* Every unit is ten straight rhigh segments of 0.5u x 123.5u in series, 294 squares
* each, so 2940 squares and 4.0 MOhm at typical sheet resistance and 27 C. The ten
* units and the two dummies are the same segments, so Rf / Rg rests on their match.
* The bodies sit on vssa, the substrate under the row.

* Rf, nine units from out to tap
* unit 1
XRU01A  out    u1s1   vssa rhigh w=0.5u l=123.5u
XRU01B  u1s1   u1s2   vssa rhigh w=0.5u l=123.5u
XRU01C  u1s2   u1s3   vssa rhigh w=0.5u l=123.5u
XRU01D  u1s3   u1s4   vssa rhigh w=0.5u l=123.5u
XRU01E  u1s4   u1s5   vssa rhigh w=0.5u l=123.5u
XRU01F  u1s5   u1s6   vssa rhigh w=0.5u l=123.5u
XRU01G  u1s6   u1s7   vssa rhigh w=0.5u l=123.5u
XRU01H  u1s7   u1s8   vssa rhigh w=0.5u l=123.5u
XRU01I  u1s8   u1s9   vssa rhigh w=0.5u l=123.5u
XRU01J  u1s9   nf1    vssa rhigh w=0.5u l=123.5u
* unit 2
XRU02A  nf1    u2s1   vssa rhigh w=0.5u l=123.5u
XRU02B  u2s1   u2s2   vssa rhigh w=0.5u l=123.5u
XRU02C  u2s2   u2s3   vssa rhigh w=0.5u l=123.5u
XRU02D  u2s3   u2s4   vssa rhigh w=0.5u l=123.5u
XRU02E  u2s4   u2s5   vssa rhigh w=0.5u l=123.5u
XRU02F  u2s5   u2s6   vssa rhigh w=0.5u l=123.5u
XRU02G  u2s6   u2s7   vssa rhigh w=0.5u l=123.5u
XRU02H  u2s7   u2s8   vssa rhigh w=0.5u l=123.5u
XRU02I  u2s8   u2s9   vssa rhigh w=0.5u l=123.5u
XRU02J  u2s9   nf2    vssa rhigh w=0.5u l=123.5u
* unit 3
XRU03A  nf2    u3s1   vssa rhigh w=0.5u l=123.5u
XRU03B  u3s1   u3s2   vssa rhigh w=0.5u l=123.5u
XRU03C  u3s2   u3s3   vssa rhigh w=0.5u l=123.5u
XRU03D  u3s3   u3s4   vssa rhigh w=0.5u l=123.5u
XRU03E  u3s4   u3s5   vssa rhigh w=0.5u l=123.5u
XRU03F  u3s5   u3s6   vssa rhigh w=0.5u l=123.5u
XRU03G  u3s6   u3s7   vssa rhigh w=0.5u l=123.5u
XRU03H  u3s7   u3s8   vssa rhigh w=0.5u l=123.5u
XRU03I  u3s8   u3s9   vssa rhigh w=0.5u l=123.5u
XRU03J  u3s9   nf3    vssa rhigh w=0.5u l=123.5u
* unit 4
XRU04A  nf3    u4s1   vssa rhigh w=0.5u l=123.5u
XRU04B  u4s1   u4s2   vssa rhigh w=0.5u l=123.5u
XRU04C  u4s2   u4s3   vssa rhigh w=0.5u l=123.5u
XRU04D  u4s3   u4s4   vssa rhigh w=0.5u l=123.5u
XRU04E  u4s4   u4s5   vssa rhigh w=0.5u l=123.5u
XRU04F  u4s5   u4s6   vssa rhigh w=0.5u l=123.5u
XRU04G  u4s6   u4s7   vssa rhigh w=0.5u l=123.5u
XRU04H  u4s7   u4s8   vssa rhigh w=0.5u l=123.5u
XRU04I  u4s8   u4s9   vssa rhigh w=0.5u l=123.5u
XRU04J  u4s9   nf4    vssa rhigh w=0.5u l=123.5u
* unit 5
XRU05A  nf4    u5s1   vssa rhigh w=0.5u l=123.5u
XRU05B  u5s1   u5s2   vssa rhigh w=0.5u l=123.5u
XRU05C  u5s2   u5s3   vssa rhigh w=0.5u l=123.5u
XRU05D  u5s3   u5s4   vssa rhigh w=0.5u l=123.5u
XRU05E  u5s4   u5s5   vssa rhigh w=0.5u l=123.5u
XRU05F  u5s5   u5s6   vssa rhigh w=0.5u l=123.5u
XRU05G  u5s6   u5s7   vssa rhigh w=0.5u l=123.5u
XRU05H  u5s7   u5s8   vssa rhigh w=0.5u l=123.5u
XRU05I  u5s8   u5s9   vssa rhigh w=0.5u l=123.5u
XRU05J  u5s9   nf5    vssa rhigh w=0.5u l=123.5u
* unit 6
XRU06A  nf5    u6s1   vssa rhigh w=0.5u l=123.5u
XRU06B  u6s1   u6s2   vssa rhigh w=0.5u l=123.5u
XRU06C  u6s2   u6s3   vssa rhigh w=0.5u l=123.5u
XRU06D  u6s3   u6s4   vssa rhigh w=0.5u l=123.5u
XRU06E  u6s4   u6s5   vssa rhigh w=0.5u l=123.5u
XRU06F  u6s5   u6s6   vssa rhigh w=0.5u l=123.5u
XRU06G  u6s6   u6s7   vssa rhigh w=0.5u l=123.5u
XRU06H  u6s7   u6s8   vssa rhigh w=0.5u l=123.5u
XRU06I  u6s8   u6s9   vssa rhigh w=0.5u l=123.5u
XRU06J  u6s9   nf6    vssa rhigh w=0.5u l=123.5u
* unit 7
XRU07A  nf6    u7s1   vssa rhigh w=0.5u l=123.5u
XRU07B  u7s1   u7s2   vssa rhigh w=0.5u l=123.5u
XRU07C  u7s2   u7s3   vssa rhigh w=0.5u l=123.5u
XRU07D  u7s3   u7s4   vssa rhigh w=0.5u l=123.5u
XRU07E  u7s4   u7s5   vssa rhigh w=0.5u l=123.5u
XRU07F  u7s5   u7s6   vssa rhigh w=0.5u l=123.5u
XRU07G  u7s6   u7s7   vssa rhigh w=0.5u l=123.5u
XRU07H  u7s7   u7s8   vssa rhigh w=0.5u l=123.5u
XRU07I  u7s8   u7s9   vssa rhigh w=0.5u l=123.5u
XRU07J  u7s9   nf7    vssa rhigh w=0.5u l=123.5u
* unit 8
XRU08A  nf7    u8s1   vssa rhigh w=0.5u l=123.5u
XRU08B  u8s1   u8s2   vssa rhigh w=0.5u l=123.5u
XRU08C  u8s2   u8s3   vssa rhigh w=0.5u l=123.5u
XRU08D  u8s3   u8s4   vssa rhigh w=0.5u l=123.5u
XRU08E  u8s4   u8s5   vssa rhigh w=0.5u l=123.5u
XRU08F  u8s5   u8s6   vssa rhigh w=0.5u l=123.5u
XRU08G  u8s6   u8s7   vssa rhigh w=0.5u l=123.5u
XRU08H  u8s7   u8s8   vssa rhigh w=0.5u l=123.5u
XRU08I  u8s8   u8s9   vssa rhigh w=0.5u l=123.5u
XRU08J  u8s9   nf8    vssa rhigh w=0.5u l=123.5u
* unit 9
XRU09A  nf8    u9s1   vssa rhigh w=0.5u l=123.5u
XRU09B  u9s1   u9s2   vssa rhigh w=0.5u l=123.5u
XRU09C  u9s2   u9s3   vssa rhigh w=0.5u l=123.5u
XRU09D  u9s3   u9s4   vssa rhigh w=0.5u l=123.5u
XRU09E  u9s4   u9s5   vssa rhigh w=0.5u l=123.5u
XRU09F  u9s5   u9s6   vssa rhigh w=0.5u l=123.5u
XRU09G  u9s6   u9s7   vssa rhigh w=0.5u l=123.5u
XRU09H  u9s7   u9s8   vssa rhigh w=0.5u l=123.5u
XRU09I  u9s8   u9s9   vssa rhigh w=0.5u l=123.5u
XRU09J  u9s9   tap    vssa rhigh w=0.5u l=123.5u

* Rg, one unit from tap to the reference switch
XRU10A  tap    u10s1  vssa rhigh w=0.5u l=123.5u
XRU10B  u10s1  u10s2  vssa rhigh w=0.5u l=123.5u
XRU10C  u10s2  u10s3  vssa rhigh w=0.5u l=123.5u
XRU10D  u10s3  u10s4  vssa rhigh w=0.5u l=123.5u
XRU10E  u10s4  u10s5  vssa rhigh w=0.5u l=123.5u
XRU10F  u10s5  u10s6  vssa rhigh w=0.5u l=123.5u
XRU10G  u10s6  u10s7  vssa rhigh w=0.5u l=123.5u
XRU10H  u10s7  u10s8  vssa rhigh w=0.5u l=123.5u
XRU10I  u10s8  u10s9  vssa rhigh w=0.5u l=123.5u
XRU10J  u10s9  ref    vssa rhigh w=0.5u l=123.5u

* Dummy units at the two ends of the row. Each segment has both ends and its body on
* vssa, so it carries no current and adds no capacitance to a node of the divider, where
* it would slow the feedback path of the EEG setting.
XRD1A   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD1B   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD1C   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD1D   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD1E   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD1F   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD1G   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD1H   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD1I   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD1J   vssa   vssa   vssa rhigh w=0.5u l=123.5u

XRD2A   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD2B   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD2C   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD2D   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD2E   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD2F   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD2G   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD2H   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD2I   vssa   vssa   vssa rhigh w=0.5u l=123.5u
XRD2J   vssa   vssa   vssa rhigh w=0.5u l=123.5u

*------------------------------------------------------------------------------
* Mode switches
*------------------------------------------------------------------------------

* S_unity, out to fb, closed while eeg is low. The NMOS holds it below 0.2 MOhm up
* to about 0.4 V at ss, 0 C, and the PMOS above that level.
* While the switch is open the PMOS gate sits at vddd and tunnels through its drain
* overlap into fb, 0.76 pA per um of width at tt and 5.7 pA per um at ff_hot with fb
* at 0.1 V. Its width is therefore the least that holds 0.2 MOhm, and the switch still
* leaks about 3 pA at tt and 27 pA at ff_hot, above the 1 pA aim.
XSUN    out    eeg_b  fb     vssa sg13_hv_nmos w=12u  l=0.45u ng=2  $ 1.2 pA off at ff_hot
XSUP    out    eeg    fb     vdda sg13_lv_pmos w=4u   l=0.3u  ng=1  $ pair peaks at 0.14 MOhm, ss, 0 C, 0.65 V

* S_gain, tap to fb, closed while eeg is high. It repeats S_unity, so fb sees one
* switch size in either setting. Its leakage flows only in the unity setting, where
* S_unity ties fb to out.
XSGN    tap    eeg    fb     vssa sg13_hv_nmos w=12u  l=0.45u ng=2  $ as XSUN
XSGP    tap    eeg_b  fb     vdda sg13_lv_pmos w=4u   l=0.3u  ng=1  $ as XSUP

* S_ref, Rg to vcm, closed while eeg is high. Its source sits at vcm, and with vcm at
* 0.35 V and 1.08 V on the gate it runs 60 mV below threshold at ss, 0 C, hence the
* width. Open, its gate is at least 0.1 V below the source over the output range.
XSRF    ref    eeg    vcm    vssa sg13_hv_nmos w=200u l=0.45u ng=20 $ 2.6 kOhm, 0.082 % of Ru at ss, bcs

.ends gain_net
