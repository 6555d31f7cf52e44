# Band table test double

from cocotb.triggers import Timer

REFERENCE_HZ = 250e6
CLOCK_PS = round(2e12 / REFERENCE_HZ)

# Each band is 3% faster than the one below, so a band step is about 7.7 counts of a window.
BAND_STEP = 0.03
RATIO = 32


def level(signal):
    """A signal's value as an integer; fails on X or Z."""
    return int(str(signal.value), 2)


class BandTableDouble:
    """A test double of the analog side for the directed tests: not the Curlew model.

    It toggles fb_half once per feedback period. While hold is on, the feedback follows a band
    table, reference x (1 + BAND_STEP x (band - target_band)), so target_band is the band (a real
    number) on which the VCO would sit at 32 x reference. Once hold opens the double stands for a
    loop that has locked: the feedback runs at reference x (1 + locked_error). fb_half is held low
    while div_rst is high or the VCO or dividers are off, and whenever stopped is set.
    phase_ok, vctrl_hi and vctrl_lo are left to the tests.
    """

    def __init__(self, design, target_band=8.0, reference_hz=REFERENCE_HZ):
        self.design = design
        self.target_band = target_band
        self.reference_hz = reference_hz
        self.locked_error = 0.0
        self.stopped = False
        self.toggles = 0

    def running(self):
        design = self.design
        return (not self.stopped and level(design.en_vco) == 1 and level(design.en_div) == 1
                and level(design.div_rst) == 0)

    def feedback_hz(self):
        if level(self.design.hold) == 0:
            return self.reference_hz * (1.0 + self.locked_error)
        band = level(self.design.band)
        return self.reference_hz * (1.0 + BAND_STEP * (band - self.target_band))

    def expected_count(self, band):
        """Feedback edges over a 128-cycle window on one band with hold on."""
        return 256.0 * (1.0 + BAND_STEP * (band - self.target_band))

    def expected_final_count(self, band):
        """Feedback edges over the final pair's 256-cycle window."""
        return 2 * self.expected_count(band)

    def frequencies(self):
        """The VCO's frequency on each band with hold on: 32 x the feedback."""
        return [RATIO * self.reference_hz * (1.0 + BAND_STEP * (band - self.target_band)) for band in range(16)]

    async def run(self):
        design = self.design
        design.fb_half.value = 0
        state = 0
        remainder = 0.0
        while True:
            # Hold fb_half low while stopped
            if not self.running():
                state = 0
                design.fb_half.value = 0
                remainder = 0.0
                await Timer(1000, unit="ps")
                continue
            # Toggle once a feedback period
            interval = 1e12 / self.feedback_hz() + remainder
            whole = int(interval)
            remainder = interval - whole
            await Timer(whole, unit="ps")
            if self.running():
                state ^= 1
                design.fb_half.value = state
                self.toggles += 1
