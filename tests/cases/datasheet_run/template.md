# Test sheet

Run {{run}} covers {{corners}}.

{{table}}

Gain at slow is {{value:gain_down:slow}} and at fast {{value:gain_down:fast}}. NF at slow and 1.62 V is {{value:nf:slow vdd=1.62}}, worst {{worst:nf}}, limit {{limit:nf}}, from {{source:nf}}.
Quoted, the gain is {{quote:gain_down}} and the wake-up {{quote:settle}}.
The rise in band 0 is {{bench:testmode.rise_3432_mv}}, the monitor {{bench:testmode.monitor_pd_mv}} and the wake-up {{bench:wake.settle_ns}}.
