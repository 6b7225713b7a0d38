ladder_blk
* ---------------------------------------------------------------------------
* ladder_blk.sp  pga_ladder tap ratios, switch Ron and virtual-ground C
* ---------------------------------------------------------------------------
* No op-amp: the string ends are held by DC sources around VCM and the
* chosen tap is read through its switch on an unloaded VG node, so
* G(k) = (V(VG)-V(OUT))/(V(IN)-V(VG)) = R2/R1. xa rt=20k, xb rt=40k.
* xc: ends at VCM, 2 uA pushed into VGP/VGN, Ron = (V(VG)-V(tap))/2u.
* xd: ends at VCM, 1 V ac on VGP, C = Im(I)/w at 10 MHz.

vdd VDD 0 {vdd}
vcm VCM 0 {vdd/3}
vip INP 0 {vdd/3+0.05}
vin INN 0 {vdd/3-0.05}
vop OUTP 0 {vdd/3+0.05}
von OUTN 0 {vdd/3-0.05}

vs0  SEL0  0 0
vs1  SEL1  0 0
vs2  SEL2  0 0
vs3  SEL3  0 0
vs4  SEL4  0 0
vs5  SEL5  0 0
vs6  SEL6  0 0
vs7  SEL7  0 0
vs8  SEL8  0 0
vs9  SEL9  0 0
vs10 SEL10 0 0
vs11 SEL11 0 0
vs12 SEL12 0 0

xa VDD 0 INP INN OUTP OUTN VGPA VGNA SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 pga_ladder rt=20k
xb VDD 0 INP INN OUTP OUTN VGPB VGNB SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 pga_ladder rt=40k
xc VDD 0 VCM VCM VCM VCM VGPC VGNC SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 pga_ladder rt=20k
xd VDD 0 VCM VCM VCM VCM VGPD VGND SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 pga_ladder rt=20k

* Ron probe current
irp 0 VGPC 2u
irn 0 VGNC 2u
* C probe
vacp VGPD VCM dc 0 ac 1
vacn VGND VCM dc 0

.control
op
let vddv = v(VDD)
set vddv = $&vddv
set stepa = 0
set stepb = 0
set abserr = 0
set ronw = 0
set cmax = 0
set cmin = 1
set ga0 = 0
set gb0 = 0
ac lin 1 10meg 10meg
let coff = imag(-i(vacp))/(2*pi*1e7)
set coff = $&coff
set kk = 0
repeat 13
  alter vs$kk dc = $vddv
  op
  let gpa = 20*log10((v(VGPA)-v(OUTN))/(v(INP)-v(VGPA)))
  let gna = 20*log10((v(VGNA)-v(OUTP))/(v(INN)-v(VGNA)))
  let gpb = 20*log10((v(VGPB)-v(OUTN))/(v(INP)-v(VGPB)))
  let gnb = 20*log10((v(VGNB)-v(OUTP))/(v(INN)-v(VGNB)))
  let ga = (gpa+gna)/2
  let gb = (gpb+gnb)/2
  let rp = (v(VGPC)-v(xc.tp$kk))/2u
  let rn = (v(VGNC)-v(xc.tn$kk))/2u
  let e1 = abs(gpa-2*$kk)
  let e2 = abs(gna-2*$kk)
  let e3 = abs(gpb-2*$kk)
  let e4 = abs(gnb-2*$kk)
  if e1 > $abserr
    set abserr = $&e1
  end
  if e2 > $abserr
    set abserr = $&e2
  end
  if e3 > $abserr
    set abserr = $&e3
  end
  if e4 > $abserr
    set abserr = $&e4
  end
  if rp > $ronw
    set ronw = $&rp
  end
  if rn > $ronw
    set ronw = $&rn
  end
  echo "gain20_k$kk = $&ga"
  echo "gain40_k$kk = $&gb"
  echo "ron_k$kk = $&rp $&rn"
  if $kk > 0
    let s1 = abs(gpa - $gpa0 - 2)
    let s2 = abs(gna - $gna0 - 2)
    let s3 = abs(gpb - $gpb0 - 2)
    let s4 = abs(gnb - $gnb0 - 2)
    if s1 > $stepa
      set stepa = $&s1
    end
    if s2 > $stepa
      set stepa = $&s2
    end
    if s3 > $stepb
      set stepb = $&s3
    end
    if s4 > $stepb
      set stepb = $&s4
    end
  end
  set gpa0 = $&gpa
  set gna0 = $&gna
  set gpb0 = $&gpb
  set gnb0 = $&gnb
  ac lin 1 10meg 10meg
  let cv = imag(-i(vacp))/(2*pi*1e7)
  echo "cvg_k$kk = $&cv"
  if cv > $cmax
    set cmax = $&cv
  end
  if cv < $cmin
    set cmin = $&cv
  end
  alter vs$kk dc = 0
  let kn = $kk + 1
  set kk = $&kn
end
let ratio_err_db = $stepa
if $stepb > $stepa
  let ratio_err_db = $stepb
end
let ratio_err20_db = $stepa
let ratio_err40_db = $stepb
let gain_abs_err_db = $abserr
let ron_ohm = $ronw
let cvg_ff = $cmax*1e15
let cvg_min_ff = $cmin*1e15
let cvg_off_ff = $coff*1e15
print ratio_err_db ratio_err20_db ratio_err40_db gain_abs_err_db
print ron_ohm cvg_ff cvg_min_ff cvg_off_ff
if (ron_ohm < 1) or (cvg_ff < 1) or (ratio_err_db > 1)
  echo "ERROR: ladder figures invalid"
  quit 1
end
.endc
.end
