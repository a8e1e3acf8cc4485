* TIAN'S TWO INJECTIONS at break $brk: loop input $na, driven side $nb; writes $kind__$tag.loop
alter vz_{$brk} acmag=1
ac dec 10 100 1g
let tv = -v({$nb}) / v({$na})
set tvplot = $curplot
alter vz_{$brk} acmag=0
alter iz_{$brk} acmag=1
ac dec 10 100 1g
alter iz_{$brk} acmag=0
let ia = -i(vz_{$brk})
let tv = {$tvplot}.tv
wrdata {$kind}__{$tag}.loop tv ia
destroy {$tvplot}
destroy $curplot
