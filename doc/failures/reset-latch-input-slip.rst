Reset: latch inputs kicked above VDDH
=====================================

At fast with the front end extracted, the worst sustained stress of the frontend bench
was 3.708 V, on the reset latch's XMQBP1 between QB and RESB. SETB and RESB were held up
only by 0.3/1.5 um PMOS with their gates at VSS, which is tens of kOhm just above VDDH.
The RESB track ran between the SETB and Q tracks, so Q rising on the set edge kicked RESB
to 3.73 V through about 2.4 fF, and the slow recovery of SETB from its own pulse kept it
there for about 4 ns.

Each input now has a keeper: a 0.6/1 um PMOS whose gate is an inverter of the input, so
it holds the input at VDDH and lets go as soon as a pulse has pulled the input under the
inverter's threshold. The weak pull-up stays, because it brings the input back after the
pulse. The pull-downs grew to 8 um so that they still beat keeper and pull-up together
from a 1.08 V gate at slow, and the level clear to 4 um for the same reason. In the
drawing SETB and RESB share a track that runs between the VSS and VDDL tracks, and Q no
longer runs beside either of them. With the reset extracted the worst sustained stress at
fast fell to 3.645 V, now on DETB_H at the quench's NOR input, and the level above VDDH
to 45 mV. RST to RST_H moved from 0.85 and 1.06 ns to the figures in the datasheet.
