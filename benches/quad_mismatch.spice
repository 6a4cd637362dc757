HBT quad mismatch at I_A/2
.lib cornerHBT.lib hbt_typ_mismatch
.include ../cells/hbt_quad.spice
.temp 27

* Bias each device as a diode
xquad a a 0 b b 0 c c 0 d d 0 0 hbt_quad
ia 0 a dc 25u
ib 0 b dc 25u
ic 0 c dc 25u
id 0 d dc 25u

.control
set numdgt=10
set result = quad_mismatch.txt
set area = .qnpn13g2[area]

* Refuse an unseeded run
if $?seed = 0
  echo error: run with -D seed=N
  quit 1
end

* Draw the sample
* The agauss areas are drawn while the deck is parsed, before setseed can act,
* so the deck is read again with mc_source once the seed is set.
setseed $seed
mc_source
op

* Record V_BE and mean unit areas
echo "seed = $seed" > $result
let area_a = 0
let area_b = 0
let area_c = 0
let area_d = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12
  let area_a = area_a + @q.xquad.xqa$unit$area / 12
  let area_b = area_b + @q.xquad.xqb$unit$area / 12
  let area_c = area_c + @q.xquad.xqc$unit$area / 12
  let area_d = area_d + @q.xquad.xqd$unit$area / 12
end
let vbe_a = v(a)
let vbe_b = v(b)
let vbe_c = v(c)
let vbe_d = v(d)
print vbe_a vbe_b vbe_c vbe_d area_a area_b area_c area_d >> $result

* Switch mismatch off
* Every unit is set back to area 1, which is all that the kit's hbt_typ section differs by.
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12
  alter @q.xquad.xqa$unit$area = 1
  alter @q.xquad.xqb$unit$area = 1
  alter @q.xquad.xqc$unit$area = 1
  alter @q.xquad.xqd$unit$area = 1
end
op
let vbe_off_a = v(a)
let vbe_off_b = v(b)
let vbe_off_c = v(c)
let vbe_off_d = v(d)
print vbe_off_a vbe_off_b vbe_off_c vbe_off_d >> $result

* Step the current by 1.1 for the slope
let bias = @ia[dc]
alter ia dc = 27.5u
alter ib dc = 27.5u
alter ic dc = 27.5u
alter id dc = 27.5u
let current_step = @ia[dc] / bias
print current_step >> $result
op
let vbe_step_a = v(a)
let vbe_step_b = v(b)
let vbe_step_c = v(c)
let vbe_step_d = v(d)
print vbe_step_a vbe_step_b vbe_step_c vbe_step_d >> $result
quit 0
.endc

.end
