STATES = ("IDLE", "CLOCK_WAIT", "DIV_SYNC", "SWEEP", "FRAME", "MARK", "REPAIR", "VERIFY", "TRACK",
          "LINK_FAIL", "CLOCK_FAIL")
TRACK = 8
LINK_FAIL = 9
CLOCK_FAIL = 10

CAUSES = ("CLOCK", "DESKEW", "SKEW", "MARK", "REPAIR", "VERIFY", "HOST", "DRIFT", "SHADOW", "STUCK")
LANE_CAUSES = ("none", "DESKEW", "SKEW", "MARK", "VERIFY", "DRIFT", "SHADOW", "STUCK")
SLIPS = {0: 0, 1: 1, 2: -1}

STATE, CAUSE, FAILED_LO, FAILED_HI, CONTROL, MIN_RUN = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05
SPARE, BRINGUP_WORDS, ALIGN, TRACK_COUNT, RECENTRED, SHADOW, LANE0 = 0x06, 0x07, 0x08, 0x09, 0x0A, 0x0B, 0x10
UI_CODES = 0x21


def state_name(value):
    return STATES[value] if 0 <= value < len(STATES) else f"state {value}"


def cause_names(value):
    return [name for bit, name in enumerate(CAUSES) if value >> bit & 1] or ["none"]


def lane_register(value):
    cause = value >> 8 & 0xF
    return {"code": value & 0x1F, "slip": SLIPS.get(value >> 5 & 3),
            "cause": LANE_CAUSES[cause] if cause < len(LANE_CAUSES) else f"cause {cause}"}


def failed_lanes(low, high):
    lanes = [lane for lane in range(16) if low >> lane & 1]
    if high & 1:
        lanes.append(16)
    return lanes
