* ============================================================================
* settle.sp  Wake transient, seeded .op and their agreement
* ============================================================================
* Included inside .control after seed.sp. The .op must agree with the end
* of the wake within 1 mV on the outputs, the loop node and the bias lines,
* or the run stops with exit status 1.

set core_nodes = ( ca cb lp ln pdb vbn vbp vbt vcb vcm p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 )
set bias_nodes = ( degen hold holdb kick kickpath left pgate quadbase right shielded shieldgate shift sleepb sleepstack vcbgate vcbref vcmbase )
set check_nodes = ( outp outn xdut.vcmfb xdut.xcore.vbt xdut.xcore.vbn xdut.xcore.vbp xdut.xcore.vcb xdut.xcore.vcm )

* wake from the all-zero state of the unpowered circuit
save outp outn inp inn xdut.vcmfb
foreach node $core_nodes
  save xdut.xcore.$node
end
foreach node $bias_nodes
  save xdut.xcore.xbias.$node
end
save xdut.xcore.xoutbuf.xqfp.t xdut.xcore.xoutbuf.xqfn.t
foreach unit 0 1 2 3
  save xdut.xcore.xload.xqcp[$unit].t xdut.xcore.xload.xqcn[$unit].t
end
tran 2n 2u uic

* seed
let last = length(time) - 1
foreach node outp outn inp inn
  let settled = v($node)[last]
  alterparam ns_$node = $&settled
end
let settled = v(xdut.vcmfb)[last]
alterparam ns_vcmfb = $&settled
foreach node $core_nodes
  let settled = v(xdut.xcore.$node)[last]
  alterparam ns_$node = $&settled
end
foreach node $bias_nodes
  let settled = v(xdut.xcore.xbias.$node)[last]
  alterparam nb_$node = $&settled
end
let settled = v(xdut.xcore.xoutbuf.xqfp.t)[last]
alterparam nt_fp = $&settled
let settled = v(xdut.xcore.xoutbuf.xqfn.t)[last]
alterparam nt_fn = $&settled
foreach unit 0 1 2 3
  let settled = "xdut.xcore.xload.xqcp[$unit].t"[last]
  alterparam nt_cp$unit = $&settled
  let settled = "xdut.xcore.xload.xqcn[$unit].t"[last]
  alterparam nt_cn$unit = $&settled
end
set wake_plot = $curplot
let wake_check = vector(8)
let index = 0
foreach node $check_nodes
  let wake_check[index] = v($node)[last]
  let index = index + 1
end
reset

* seeded operating point
op
let op_check = vector(8)
let index = 0
foreach node $check_nodes
  let op_check[index] = v($node)
  let index = index + 1
end
let op_error_mv = 1e3 * vecmax(abs(op_check - {$wake_plot}.wake_check))
echo "op_error_mv = $&op_error_mv"
if op_error_mv > 1
  echo "error: the .op is more than 1 mV from the settled wake"
  quit 1
end
destroy all
