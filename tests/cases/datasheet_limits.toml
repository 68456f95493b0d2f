# Four rows in the shape of the channel's locked limits, for the datasheet's row table.

kind = "models"
kit = "sky130"

[[spec]]
name = "one_photon"
figure = "frame.one_photon_mv"
min = 2
unit = "mV"
about = "One photon (3000 e) moves the output (transistors, every corner)"

[[spec]]
name = "enc_stretch"
figure = "noise.enc_e"
max = 150
unit = "e"
corners = ["ss_hot"]
stretch = true
about = "ENC stretch, .noise estimate weighted by the filter's weighting function"

[[spec]]
name = "code_step_low"
figure = "model.code_step_low_ph"
max = 0.5
unit = "photon"
corners = ["ss_cold", "ss_hot"]
about = "Code step up to 4 photons (model)"

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
about = "Sequencer routed by the stock flow: violations"
