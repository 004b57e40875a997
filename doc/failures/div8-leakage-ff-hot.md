# Divider third stage follows its clock at ff_hot

## What failed

With every device of pt_div8 on nmos_slvt and pmos_slvt, the third toggle stage stopped dividing at ff_hot (FF models, 0.735 V, 125 C) with a 2.4 GHz input. Its output had the period of its clock (four input periods), so CLKDIV came out at CK / 4. The first two stages divided correctly.

## Cause

The third stage is clocked at CK / 4, so its dynamic nodes must hold their charge for a half period of up to 833 ps. At 125 C on the fast models the slvt leakage discharges them within that time.

## Fix

The second and third stages use lvt devices, whose leakage is far lower and whose speed is still ample at CK / 2 and CK / 4. The first stage stays on slvt for speed at ss_cold and 3.2 GHz. After the change the scratch bench of pt_inbuf and pt_div8 at ff_hot and 2.4 GHz gives exactly 8 input periods per CLKDIV period.
