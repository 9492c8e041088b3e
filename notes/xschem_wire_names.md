# xschem names an unlabelled net netN; a lab on a wire does not name it

Seen: wl_driver is drawn with wires and with labels only on ports and supplies. Its inside nets come out of
xschem as net1 (nr), net2, net3 (r, the read foot's gate), net4 (nw) and net5. A `lab=r` attribute on the wire
was ignored by the netlister.

Cause: xschem takes a net's name from a label or pin symbol on it only.

Fix: the wake bench probes the foot gate as xdrvN.net3 and says so beside the probe; a redraw that changes the
order of wl_driver's wires can renumber it, and the bench's measure then stops on a missing vector (it fails,
it does not pass).
