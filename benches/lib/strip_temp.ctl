* strip body temperature, apart from the die's: set $tstrip first
alter @r.xrs.xr1.rbody[temp]=$tstrip
alter @r.xrs.xr2.rbody[temp]=$tstrip
alter @r.xrs.xr3.rbody[temp]=$tstrip
