Vernier quiescent current, codes static
.include $ROOT/spice/vernier.spice
.include $ROOT/benches/word_drive.spice
.param word=0

xdut rf_in rf_out b0 b1 b2 b3 b4 b5 b6 b7 vdd vddh 0 vernier
xword b0 b1 b2 b3 b4 b5 b6 b7 0 word_drive
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
rport_in rf_in 0 50
rport_out rf_out 0 50

.control
set num_threads=1
save i(vdd) i(vddh)
let worst = 0

* Average both supplies over the second microsecond of each static word
foreach code 0 85 170 255
  alterparam word = $code
  reset
  tran 10n 2u 0 10n
  linearize
  let supply = abs(mean(i(vdd)[100,200])) + abs(mean(i(vddh)[100,200]))
  let supply_ua = supply*1e6
  echo "iq_word{$code}_ua = $&supply_ua"
  set supply_ua = "$&supply_ua"
  setplot const
  let latest = $supply_ua
  let worst = (worst + latest + abs(worst - latest))/2
  destroy all
end

* The map's share and the total come from the post script
echo "note: iq_transistor_ua is the worst of words 0, 85, 170 and 255, both supplies averaged over the second microsecond"
echo "iq_transistor_ua = $&worst"
.endc
.end
