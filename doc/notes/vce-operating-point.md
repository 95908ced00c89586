# vce: no first operating point at tt with VCCO 5.25 V

Symptom: .ci/run on a clean clone of 56c63bc. The vce deck's first `op` at tt with VCCO 5.25 V
found no solution: dynamic gmin stepping, true gmin stepping, source stepping and the transient
fallback all failed, and ngspice first reported a NaN temperature from an HBT's self-heating.
No row there had a value, so spec ended in error. Every other run of that CI converged. The
same deck at the same corner had converged on every earlier commit.

Cause: ngspice's search for the operating point, not the circuit. The failure came back when
the deck's op ran alone. The same netlist converged with DCOC from before 95efe3f, with CM from
before 22c1e0e, with `.nodeset v(xdut.cm)=1.05`, or with `.option rshunt=1e13`. On the
present netlist, the nodeset run and the rshunt run found the same point: DCOC's gate at
2.3397 V and cm at 1.0574 V. The run with the earlier CM found it too; that CM's MOFF is off in
operation.

Fix: benches/gen_vce.py writes `.option rshunt=1e13` into the deck. That is 10 Tohm from every
node to ground, 0.5 pA at 5.25 V. bias_out needed the same at ss, 0 C
(bias-bench-convergence.md).
