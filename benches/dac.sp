dac transfer and ripple at one corner
vsup vdd 0 {vdd}
xbias vdd 0 vbn vbp vref bias
xdac vdd 0 d0 d1 d2 d3 d4 d5 d6 vref vc dac

* ring control gates on vc
Cring vc 0 20f

* bit drivers, inputs inverted, one code every 20 ns, then code 64/65 toggled at 250 MHz
vb0 b0 0 pwl(
+ 0 {vdd} 20.000n {vdd} 20.020n {0} 40.000n {0} 40.020n {vdd} 60.000n {vdd} 60.020n {0} 80.000n {0} 80.020n {vdd} 100.000n {vdd} 100.020n {0}
+ 120.000n {0} 120.020n {vdd} 140.000n {vdd} 140.020n {0} 160.000n {0} 160.020n {vdd} 180.000n {vdd} 180.020n {0} 200.000n {0} 200.020n {vdd} 220.000n {vdd} 220.020n {0}
+ 240.000n {0} 240.020n {vdd} 260.000n {vdd} 260.020n {0} 280.000n {0} 280.020n {vdd} 300.000n {vdd} 300.020n {0} 320.000n {0} 320.020n {vdd} 340.000n {vdd} 340.020n {0}
+ 360.000n {0} 360.020n {vdd} 380.000n {vdd} 380.020n {0} 400.000n {0} 400.020n {vdd} 420.000n {vdd} 420.020n {0} 440.000n {0} 440.020n {vdd} 460.000n {vdd} 460.020n {0}
+ 480.000n {0} 480.020n {vdd} 500.000n {vdd} 500.020n {0} 520.000n {0} 520.020n {vdd} 540.000n {vdd} 540.020n {0} 560.000n {0} 560.020n {vdd} 580.000n {vdd} 580.020n {0}
+ 600.000n {0} 600.020n {vdd} 620.000n {vdd} 620.020n {0} 640.000n {0} 640.020n {vdd} 660.000n {vdd} 660.020n {0} 680.000n {0} 680.020n {vdd} 700.000n {vdd} 700.020n {0}
+ 720.000n {0} 720.020n {vdd} 740.000n {vdd} 740.020n {0} 760.000n {0} 760.020n {vdd} 780.000n {vdd} 780.020n {0} 800.000n {0} 800.020n {vdd} 820.000n {vdd} 820.020n {0}
+ 840.000n {0} 840.020n {vdd} 860.000n {vdd} 860.020n {0} 880.000n {0} 880.020n {vdd} 900.000n {vdd} 900.020n {0} 920.000n {0} 920.020n {vdd} 940.000n {vdd} 940.020n {0}
+ 960.000n {0} 960.020n {vdd} 980.000n {vdd} 980.020n {0} 1000.000n {0} 1000.020n {vdd} 1020.000n {vdd} 1020.020n {0} 1040.000n {0} 1040.020n {vdd} 1060.000n {vdd} 1060.020n {0}
+ 1080.000n {0} 1080.020n {vdd} 1100.000n {vdd} 1100.020n {0} 1120.000n {0} 1120.020n {vdd} 1140.000n {vdd} 1140.020n {0} 1160.000n {0} 1160.020n {vdd} 1180.000n {vdd} 1180.020n {0}
+ 1200.000n {0} 1200.020n {vdd} 1220.000n {vdd} 1220.020n {0} 1240.000n {0} 1240.020n {vdd} 1260.000n {vdd} 1260.020n {0} 1280.000n {0} 1280.020n {vdd} 1300.000n {vdd} 1300.020n {0}
+ 1320.000n {0} 1320.020n {vdd} 1340.000n {vdd} 1340.020n {0} 1360.000n {0} 1360.020n {vdd} 1380.000n {vdd} 1380.020n {0} 1400.000n {0} 1400.020n {vdd} 1420.000n {vdd} 1420.020n {0}
+ 1440.000n {0} 1440.020n {vdd} 1460.000n {vdd} 1460.020n {0} 1480.000n {0} 1480.020n {vdd} 1500.000n {vdd} 1500.020n {0} 1520.000n {0} 1520.020n {vdd} 1540.000n {vdd} 1540.020n {0}
+ 1560.000n {0} 1560.020n {vdd} 1580.000n {vdd} 1580.020n {0} 1600.000n {0} 1600.020n {vdd} 1620.000n {vdd} 1620.020n {0} 1640.000n {0} 1640.020n {vdd} 1660.000n {vdd} 1660.020n {0}
+ 1680.000n {0} 1680.020n {vdd} 1700.000n {vdd} 1700.020n {0} 1720.000n {0} 1720.020n {vdd} 1740.000n {vdd} 1740.020n {0} 1760.000n {0} 1760.020n {vdd} 1780.000n {vdd} 1780.020n {0}
+ 1800.000n {0} 1800.020n {vdd} 1820.000n {vdd} 1820.020n {0} 1840.000n {0} 1840.020n {vdd} 1860.000n {vdd} 1860.020n {0} 1880.000n {0} 1880.020n {vdd} 1900.000n {vdd} 1900.020n {0}
+ 1920.000n {0} 1920.020n {vdd} 1940.000n {vdd} 1940.020n {0} 1960.000n {0} 1960.020n {vdd} 1980.000n {vdd} 1980.020n {0} 2000.000n {0} 2000.020n {vdd} 2020.000n {vdd} 2020.020n {0}
+ 2040.000n {0} 2040.020n {vdd} 2060.000n {vdd} 2060.020n {0} 2080.000n {0} 2080.020n {vdd} 2100.000n {vdd} 2100.020n {0} 2120.000n {0} 2120.020n {vdd} 2140.000n {vdd} 2140.020n {0}
+ 2160.000n {0} 2160.020n {vdd} 2180.000n {vdd} 2180.020n {0} 2200.000n {0} 2200.020n {vdd} 2220.000n {vdd} 2220.020n {0} 2240.000n {0} 2240.020n {vdd} 2260.000n {vdd} 2260.020n {0}
+ 2280.000n {0} 2280.020n {vdd} 2300.000n {vdd} 2300.020n {0} 2320.000n {0} 2320.020n {vdd} 2340.000n {vdd} 2340.020n {0} 2360.000n {0} 2360.020n {vdd} 2380.000n {vdd} 2380.020n {0}
+ 2400.000n {0} 2400.020n {vdd} 2420.000n {vdd} 2420.020n {0} 2440.000n {0} 2440.020n {vdd} 2460.000n {vdd} 2460.020n {0} 2480.000n {0} 2480.020n {vdd} 2500.000n {vdd} 2500.020n {0}
+ 2520.000n {0} 2520.020n {vdd} 2540.000n {vdd} 2540.020n {0} 2560.000n {0} 2560.020n {vdd} 2564.000n {vdd} 2564.020n {0} 2568.000n {0} 2568.020n {vdd} 2572.000n {vdd} 2572.020n {0}
+ 2576.000n {0} 2576.020n {vdd} 2580.000n {vdd} 2580.020n {0} 2584.000n {0} 2584.020n {vdd} 2588.000n {vdd} 2588.020n {0} 2592.000n {0} 2592.020n {vdd} 2596.000n {vdd} 2596.020n {0}
+ 2600.000n {0} 2600.020n {vdd} 2604.000n {vdd} 2604.020n {0} 2608.000n {0} 2608.020n {vdd} 2612.000n {vdd} 2612.020n {0} 2616.000n {0} 2616.020n {vdd} 2620.000n {vdd} 2620.020n {0}
+ 2624.000n {0} 2624.020n {vdd} 2628.000n {vdd} 2628.020n {0} 2632.000n {0} 2632.020n {vdd} 2636.000n {vdd} 2636.020n {0} 2640.000n {0} 2640.020n {vdd} 2644.000n {vdd} 2644.020n {0}
+ 2648.000n {0} 2648.020n {vdd} 2652.000n {vdd} 2652.020n {0} 2656.000n {0} 2656.020n {vdd} 2660.000n {vdd} 2660.020n {0} 2664.000n {0} 2664.020n {vdd} 2668.000n {vdd} 2668.020n {0}
+ 2672.000n {0} 2672.020n {vdd} 2676.000n {vdd} 2676.020n {0} 2680.000n {0} 2680.020n {vdd} 2684.000n {vdd} 2684.020n {0} 2688.000n {0} 2688.020n {vdd} 2692.000n {vdd} 2692.020n {0}
+ 2696.000n {0} 2696.020n {vdd} 2700.000n {vdd} 2700.020n {0} 2704.000n {0} 2704.020n {vdd} 2708.000n {vdd} 2708.020n {0} 2712.000n {0} 2712.020n {vdd} 2716.000n {vdd} 2716.020n {0})
vb1 b1 0 pwl(
+ 0 {vdd} 40.000n {vdd} 40.020n {0} 80.000n {0} 80.020n {vdd} 120.000n {vdd} 120.020n {0} 160.000n {0} 160.020n {vdd} 200.000n {vdd} 200.020n {0}
+ 240.000n {0} 240.020n {vdd} 280.000n {vdd} 280.020n {0} 320.000n {0} 320.020n {vdd} 360.000n {vdd} 360.020n {0} 400.000n {0} 400.020n {vdd} 440.000n {vdd} 440.020n {0}
+ 480.000n {0} 480.020n {vdd} 520.000n {vdd} 520.020n {0} 560.000n {0} 560.020n {vdd} 600.000n {vdd} 600.020n {0} 640.000n {0} 640.020n {vdd} 680.000n {vdd} 680.020n {0}
+ 720.000n {0} 720.020n {vdd} 760.000n {vdd} 760.020n {0} 800.000n {0} 800.020n {vdd} 840.000n {vdd} 840.020n {0} 880.000n {0} 880.020n {vdd} 920.000n {vdd} 920.020n {0}
+ 960.000n {0} 960.020n {vdd} 1000.000n {vdd} 1000.020n {0} 1040.000n {0} 1040.020n {vdd} 1080.000n {vdd} 1080.020n {0} 1120.000n {0} 1120.020n {vdd} 1160.000n {vdd} 1160.020n {0}
+ 1200.000n {0} 1200.020n {vdd} 1240.000n {vdd} 1240.020n {0} 1280.000n {0} 1280.020n {vdd} 1320.000n {vdd} 1320.020n {0} 1360.000n {0} 1360.020n {vdd} 1400.000n {vdd} 1400.020n {0}
+ 1440.000n {0} 1440.020n {vdd} 1480.000n {vdd} 1480.020n {0} 1520.000n {0} 1520.020n {vdd} 1560.000n {vdd} 1560.020n {0} 1600.000n {0} 1600.020n {vdd} 1640.000n {vdd} 1640.020n {0}
+ 1680.000n {0} 1680.020n {vdd} 1720.000n {vdd} 1720.020n {0} 1760.000n {0} 1760.020n {vdd} 1800.000n {vdd} 1800.020n {0} 1840.000n {0} 1840.020n {vdd} 1880.000n {vdd} 1880.020n {0}
+ 1920.000n {0} 1920.020n {vdd} 1960.000n {vdd} 1960.020n {0} 2000.000n {0} 2000.020n {vdd} 2040.000n {vdd} 2040.020n {0} 2080.000n {0} 2080.020n {vdd} 2120.000n {vdd} 2120.020n {0}
+ 2160.000n {0} 2160.020n {vdd} 2200.000n {vdd} 2200.020n {0} 2240.000n {0} 2240.020n {vdd} 2280.000n {vdd} 2280.020n {0} 2320.000n {0} 2320.020n {vdd} 2360.000n {vdd} 2360.020n {0}
+ 2400.000n {0} 2400.020n {vdd} 2440.000n {vdd} 2440.020n {0} 2480.000n {0} 2480.020n {vdd} 2520.000n {vdd} 2520.020n {0} 2560.000n {0} 2560.020n {vdd})
vb2 b2 0 pwl(
+ 0 {vdd} 80.000n {vdd} 80.020n {0} 160.000n {0} 160.020n {vdd} 240.000n {vdd} 240.020n {0} 320.000n {0} 320.020n {vdd} 400.000n {vdd} 400.020n {0}
+ 480.000n {0} 480.020n {vdd} 560.000n {vdd} 560.020n {0} 640.000n {0} 640.020n {vdd} 720.000n {vdd} 720.020n {0} 800.000n {0} 800.020n {vdd} 880.000n {vdd} 880.020n {0}
+ 960.000n {0} 960.020n {vdd} 1040.000n {vdd} 1040.020n {0} 1120.000n {0} 1120.020n {vdd} 1200.000n {vdd} 1200.020n {0} 1280.000n {0} 1280.020n {vdd} 1360.000n {vdd} 1360.020n {0}
+ 1440.000n {0} 1440.020n {vdd} 1520.000n {vdd} 1520.020n {0} 1600.000n {0} 1600.020n {vdd} 1680.000n {vdd} 1680.020n {0} 1760.000n {0} 1760.020n {vdd} 1840.000n {vdd} 1840.020n {0}
+ 1920.000n {0} 1920.020n {vdd} 2000.000n {vdd} 2000.020n {0} 2080.000n {0} 2080.020n {vdd} 2160.000n {vdd} 2160.020n {0} 2240.000n {0} 2240.020n {vdd} 2320.000n {vdd} 2320.020n {0}
+ 2400.000n {0} 2400.020n {vdd} 2480.000n {vdd} 2480.020n {0} 2560.000n {0} 2560.020n {vdd})
vb3 b3 0 pwl(
+ 0 {vdd} 160.000n {vdd} 160.020n {0} 320.000n {0} 320.020n {vdd} 480.000n {vdd} 480.020n {0} 640.000n {0} 640.020n {vdd} 800.000n {vdd} 800.020n {0}
+ 960.000n {0} 960.020n {vdd} 1120.000n {vdd} 1120.020n {0} 1280.000n {0} 1280.020n {vdd} 1440.000n {vdd} 1440.020n {0} 1600.000n {0} 1600.020n {vdd} 1760.000n {vdd} 1760.020n {0}
+ 1920.000n {0} 1920.020n {vdd} 2080.000n {vdd} 2080.020n {0} 2240.000n {0} 2240.020n {vdd} 2400.000n {vdd} 2400.020n {0} 2560.000n {0} 2560.020n {vdd})
vb4 b4 0 pwl(
+ 0 {vdd} 320.000n {vdd} 320.020n {0} 640.000n {0} 640.020n {vdd} 960.000n {vdd} 960.020n {0} 1280.000n {0} 1280.020n {vdd} 1600.000n {vdd} 1600.020n {0}
+ 1920.000n {0} 1920.020n {vdd} 2240.000n {vdd} 2240.020n {0} 2560.000n {0} 2560.020n {vdd})
vb5 b5 0 pwl(
+ 0 {vdd} 640.000n {vdd} 640.020n {0} 1280.000n {0} 1280.020n {vdd} 1920.000n {vdd} 1920.020n {0} 2560.000n {0} 2560.020n {vdd})
vb6 b6 0 pwl(
+ 0 {vdd} 1280.000n {vdd} 1280.020n {0})
xi0 0 vdd b0 d0 INVx1_ASAP7_75t_R
xi1 0 vdd b1 d1 INVx1_ASAP7_75t_R
xi2 0 vdd b2 d2 INVx1_ASAP7_75t_R
xi3 0 vdd b3 d3 INVx1_ASAP7_75t_R
xi4 0 vdd b4 d4 INVx1_ASAP7_75t_R
xi5 0 vdd b5 d5 INVx1_ASAP7_75t_R
xi6 0 vdd b6 d6 INVx1_ASAP7_75t_R

.tran 10p 2720n
.options method=trap
.save v(vc) v(vdd)
.control
run
linearize v(vc) v(vdd)
let vs = v(vdd)[0]
let vcv = vector(128)
let k = 0
while k < 128
  let vcv[k] = v(vc)[(k+1)*2000 - 10]
  let k = k + 1
end
let lsb = (vcv[0]-vcv[127])/127
let steps = (vcv[0,126]-vcv[1,127])/lsb - 1
let dnl = vecmax(abs(steps))
let mono = vecmin(vcv[0,126]-vcv[1,127])
let v0 = vcv[0]
let v32 = vcv[32]
let v64 = vcv[64]
let v96 = vcv[96]
let v127 = vcv[127]
let drop0 = (vs - vcv[0])*1000
let drop127 = (vs - vcv[127])*1000
let lsbmv = lsb*1000
let minstep = mono*1000
let tail = v(vc)[264000,271999]
let ripple = (vecmax(tail) - vecmin(tail))*1000
echo "vc_code0_v = $&v0"
echo "vc_code32_v = $&v32"
echo "vc_code64_v = $&v64"
echo "vc_code96_v = $&v96"
echo "vc_code127_v = $&v127"
echo "drop_code0_mv = $&drop0"
echo "drop_code127_mv = $&drop127"
echo "lsb_mv = $&lsbmv"
echo "dnl_lsb = $&dnl"
echo "min_step_mv = $&minstep"
echo "ripple_lsb_toggle_mv = $&ripple"
.endc
.end
