* drift: the bank's R_k and the test source's I_k against temperature and supply, at fixed process
*
* One trim (architecture, Trim and reading) stores G_k, which is R_k's (times
* 24); I_k enters only through the trim, read at the tester's 27 C and
* 1.8 V. A reading taken at another die temperature or supply is off by
* R_k(T, vdd) / R_k(27 C, 1.8 V) - 1 (the amplifier's gain is a capacitor
* ratio, and its stored offset moves by microvolts). The bank's gates sit at
* vdd, so R_k follows mobility and vdd - Vt (review RV-4). This bench takes the
* corner's process (its devices and passives) and steps
*   temperature -40 to 85 C at vdd = 1.8 V, and
*   vdd 1.62 to 1.98 V at 27 C,
* for each range k (the bank on range k, iin held at 10 mV: R_k = 10 mV / I)
* and each decade k of the test source (tm = 10, frc = k: into the itest
* pin held at 0 V by the tester's ammeter; fed from the real bias block with
* the bench's ideal 10 uA, so ibias's own drift is not in it).
* The corner's temperature and supply are overridden: at the corner's
* process and passives, the temperature is stepped at 1.8 V and the supply
* at 27 C, by operating points. Its post script, benches/drift.py, prints the
* figures (each range's and decade's drift, the worst of the five) and writes
* drift_t.csv and drift_v.csv in the run folder for the datasheet's refresh
* interval: how far T or vdd may move before a range's gain, refreshed in
* the system (benches/refresh.py), is refreshed again (scripts/datasheet.py).

*---- include ----
* signoff supplies the corner's models, the param vdd and the cells bank,
* itest and bias.

*---- options ----
.options reltol=1e-5 abstol=1e-15

*---- force ----
* the corner's supply for the first operating point; the sweeps set their own
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias ib_ota ib_it ib_clk vdd 0 bias
* logic levels follow the supply (a high line is the logic's vdd): en and
* topin high; range k's sel and decade k's dsel high where on{k} = 1
.param on0=0 on1=0 on2=0 on3=0 on4=0
Ben en 0 V = v(vdd)
Btopin topin 0 V = v(vdd)
Vtoin toin 0 0
Bs0 s0 0 V = v(vdd) * on0
Bs1 s1 0 V = v(vdd) * on1
Bs2 s2 0 V = v(vdd) * on2
Bs3 s3 0 V = v(vdd) * on3
Bs4 s4 0 V = v(vdd) * on4
* the bias block's other outputs held at vdd - 0.8 V, as the itest bench
Vbo ib_ota_h 0 1.0
Vbc ib_clk_h 0 1.0
Rbo ib_ota ib_ota_h 1
Rbc ib_clk ib_clk_h 1
* iin held at 10 mV, inside every range's 2.5 to 25 mV
Vf iin 0 0.01
* the tester's 0 V ammeter on the itest pin; the test source's own iin
* output held at 10 mV too (its steering is to the pin)
Vpin pin 0 0
Vti iti 0 0.01

*---- DUT ----
Xbank iin s0 s1 s2 s3 s4 0 0 0 0 0 en vdd 0 bank
Xitest iti pin ib_it s0 s1 s2 s3 s4 0 toin topin en vdd 0 itest

*---- control ----
* Operating points, one range at a time, with the same decade steered to
* the pin; a sel or dsel line is the logic's vdd when on, and follows the
* supply. Each prints "dr: c|t|v K X R_K I_K" (c: the corner itself, X 0); benches/drift.py (the
* post script) reads them, prints the figures and writes the CSV files.
.control
set num_threads=1
* first, at the corner's own temperature and supply: R_k there against the
* trim's point below is the error of a reading there after one trim
foreach kk 0 1 2 3 4
  alterparam on$kk = 1
  reset
  op
  let r = 0.01 / (-i(Vf))
  let ip = i(Vpin)
  echo "dr: c $kk 0 $&r $&ip"
  alterparam on$kk = 0
end
foreach kk 0 1 2 3 4
  alterparam on$kk = 1
  reset
* the temperature sweep at the trim's supply
  alter Vdd dc = 1.8
  foreach t -40 -25 -10 5 20 24 27 30 35 50 65 85
    option temp=$t
    op
    let r = 0.01 / (-i(Vf))
    let ip = i(Vpin)
    echo "dr: t $kk $t $&r $&ip"
  end
  option temp=27
  foreach v 1.62 1.66 1.7 1.74 1.78 1.8 1.82 1.86 1.9 1.94 1.98
    alter Vdd dc = $v
    op
    let r = 0.01 / (-i(Vf))
    let ip = i(Vpin)
    echo "dr: v $kk $v $&r $&ip"
  end
  alterparam on$kk = 0
end
echo "dr: end"
.endc
.end
