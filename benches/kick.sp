* Divnotch kick bench
.include spice/coil.spice
.include spice/divnotch.spice
.csparam level = {vdd}

vdd vcc 0 dc {vdd}
xdut rf_in rf_out trim0 trim1 trim2 trim3 vcc 0 divnotch
xpad_in rf_in 0 cparasitic c=30f
xpad_out rf_out 0 cparasitic c=30f
rload rf_out 0 50

* 2 ps kick through the 50 ohm source, 100 ps after the start
vkick kick 0 dc 0 pulse(0 20m 100p 0.5p 0.5p 1.5p 100n)
rsource kick rf_in 50

* trim pins through 1 k
vtrim0 trim_drive0 0 dc 0
vtrim1 trim_drive1 0 dc 0
vtrim2 trim_drive2 0 dc 0
vtrim3 trim_drive3 0 dc 0
rtrim0 trim_drive0 trim0 1k
rtrim1 trim_drive1 trim1 1k
rtrim2 trim_drive2 trim2 1k
rtrim3 trim_drive3 trim3 1k

.control
set wr_singlescale

* run every code for 3 ns after the kick
let supply_min_ma = 1e9
foreach bit3 0 1
  foreach bit2 0 1
    foreach bit1 0 1
      foreach bit0 0 1
        let code = 8*$bit3 + 4*$bit2 + 2*$bit1 + $bit0
        set tag = "$&code"
        alter vtrim0 dc = $bit0 * level
        alter vtrim1 dc = $bit1 * level
        alter vtrim2 dc = $bit2 * level
        alter vtrim3 dc = $bit3 * level
        tran 1p 3.1n 0 1p
        meas tran settled find v(rf_out) at=90p

        * operating supply current before the kick
        meas tran supply_now avg i(vdd) from=10p to=90p
        let supply_ma = -1000*supply_now
        echo "supply_code{$tag}_ma = $&supply_ma"
        if supply_ma < supply_min_ma
          let supply_min_ma = supply_ma
        end
        wrdata kick_code{$tag}.txt v(rf_out)
        echo t_kick=1e-10 v_settled=$&settled > kick_code{$tag}.par
      end
    end
  end
end
echo "supply_min_ma = $&supply_min_ma"
.endc
.end
