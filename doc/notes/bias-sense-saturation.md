# Sense HBT in saturation

The start-up sense HBT has its base on `core_a` and its collector on a PMOS diode. With a 1u/1u PMOS diode the collector sat at 0.26 V at ss while the base was at 0.64 V, which is 0.38 V of base-collector forward bias, over the 0.3 V limit. The PMOS diode needed too much Vsg at the sense current of about 9 uA. We widened it to 6u/1u, and the forward bias now stays under 0.08 V at every corner, during start-up too.
