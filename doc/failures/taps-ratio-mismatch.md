# Tap ratio error under mismatch

With units of 1 um by 76 um the nominal tap ratio error was 0.003%, but five mismatch samples at tt gave 0.22% to 0.32%, above the 0.2% budget. The single unit below the range 0 tap carries the whole error of that ratio, and its area was too small for the kit's res_high_po matching. The units were widened to 2 um by 152.5 um, which keeps 25 kOhm per unit and doubles the area of every unit. Ten mismatch samples at tt then gave 0.015% to 0.164%.
