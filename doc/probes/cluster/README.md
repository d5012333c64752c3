# Probes of the mult8 direct run

The batch probes behind the tables of [doc/cluster_direct.md](../../cluster_direct.md). They are not part of the flow. Run them from the project's root after `make map`, in a folder whose `.spiceinit` holds the kit's settings (`set ngbehavior=hsa`, `set ng_nomodcheck`, `set num_threads=1`).

| script | what it writes or prints |
|---|---|
| `deck.py` | a batch deck of the whole cluster for one vector, with KLU or Sparse 1.3, with or without node sets, at any rail voltages; with `--devices`, every transistor's BSIM4 values saved; with `--replay-of`, the replay of one printed point |
| `readout.py` | the current across the half-rail cut from the saved transistor values of a `--devices` deck |

For example, the 1.325 V rows for a = 0xA5 and b = 0x3C:

```
python3 doc/probes/cluster/deck.py /tmp/c.sp --points 1.325 --devices
ngspice -b /tmp/c.sp > /tmp/c.out
python3 doc/probes/cluster/readout.py /tmp/c.sp /tmp/c.out 1.325
python3 doc/probes/cluster/deck.py /tmp/r.sp --replay-of /tmp/c.out --rail 1.325
ngspice -b /tmp/r.sp | grep 'cut ='
```
