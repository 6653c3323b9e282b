// ------------------------------------------------------------------
// junco_gm.va  Behavioural model of the JUNCO transconductor
// ------------------------------------------------------------------
`include "disciplines.vams"

module junco_gm(inp, inn, outp, outn, vcm, vtail, vss);
    inout inp, inn, outp, outn, vcm, vtail, vss;
    electrical inp, inn, outp, outn, vcm, vtail, vss;

    // odd terms of the output current, per side, in powers of V(inp, inn)
    parameter real gm1  = 0.27e-3 from (0:inf);
    parameter real gm3  = 0.0;
    parameter real gm5  = 0.0;
    parameter real gm7  = 0.0;

    // charge of the output current, per side, in powers of V(inp, inn):
    // the transcapacitance ct1 and its change with the pair's steering
    parameter real ct1  = 0.0;
    parameter real qt3  = 0.0;
    parameter real qt5  = 0.0;
    parameter real qt7  = 0.0;

    // differential input charge beyond cin, in powers of V(inp, inn)
    parameter real qi3  = 0.0;
    parameter real qi5  = 0.0;
    parameter real qi7  = 0.0;

    // tail line: gate capacitance, charge drawn by the tail node's
    // even-order swing, and the relative change of gm1 with the line
    parameter real ctail  = 0.0 from [0:inf);
    parameter real qtail  = 0.0;
    parameter real ktail  = 0.0;
    parameter real vtail0 = 0.0;

    // output conductance per side, to the common-mode level
    parameter real gout = 1e-6 from [0:inf);

    // output current's dependence on the output swing beyond gout, in
    // terms go_jk vid^j vod^k: its own odd terms and the change of the
    // output conductance with the pair's steering
    parameter real go03 = 0.0;
    parameter real go05 = 0.0;
    parameter real go12 = 0.0;
    parameter real go21 = 0.0;
    parameter real go14 = 0.0;
    parameter real go23 = 0.0;
    parameter real go32 = 0.0;
    parameter real go41 = 0.0;

    // common-mode feedback, per side
    parameter real gcm  = 1e-3 from (0:inf);

    // node capacitances per pin, to vss
    parameter real cout = 0.1e-12 from [0:inf);
    parameter real cin  = 0.1e-12 from [0:inf);

    real vid, vod, qout, qin;

    analog begin
        vid = V(inp, inn);
        vod = V(outp, outn);

        // signal current, out of outn and into outp
        I(outn, outp) <+ gm1 * vid;
        I(outn, outp) <+ gm3 * pow(vid, 3);
        I(outn, outp) <+ gm5 * pow(vid, 5);
        I(outn, outp) <+ gm7 * pow(vid, 7);
        I(outn, outp) <+ ktail * (V(vtail, vss) - vtail0) * gm1 * vid;

        // charge of the signal current, and the differential input charge
        // into inp and out of inn; each charge is summed before its one
        // ddt(), because a ddt() for each term put even-order products into
        // the filter that no odd charge can make
        qout = ct1 * vid + qt3 * pow(vid, 3) + qt5 * pow(vid, 5) + qt7 * pow(vid, 7);
        qin  = qi3 * pow(vid, 3) + qi5 * pow(vid, 5) + qi7 * pow(vid, 7);
        I(outn, outp) <+ ddt(qout);
        I(inp, inn)   <+ ddt(qin);

        // output conductance, and the output swing's terms beyond it
        I(outp, vcm) <+ gout * V(outp, vcm);
        I(outn, vcm) <+ gout * V(outn, vcm);
        I(outn, outp) <+ go03 * pow(vod, 3) + go05 * pow(vod, 5)
                       + go12 * vid * pow(vod, 2) + go21 * pow(vid, 2) * vod
                       + go14 * vid * pow(vod, 4) + go23 * pow(vid, 2) * pow(vod, 3)
                       + go32 * pow(vid, 3) * pow(vod, 2) + go41 * pow(vid, 4) * vod;

        // common mode held at vcm
        I(outp, vcm) <+ 0.5 * gcm * (V(outp, vcm) + V(outn, vcm));
        I(outn, vcm) <+ 0.5 * gcm * (V(outp, vcm) + V(outn, vcm));

        // node capacitances
        I(outp, vss) <+ cout * ddt(V(outp, vss));
        I(outn, vss) <+ cout * ddt(V(outn, vss));
        I(inp, vss)  <+ cin * ddt(V(inp, vss));
        I(inn, vss)  <+ cin * ddt(V(inn, vss));

        // tail line
        I(vtail, vss) <+ ctail * ddt(V(vtail, vss));
        I(vtail, vss) <+ ddt(qtail * vid * vid);
    end
endmodule
