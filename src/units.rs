/// Nanometres written exactly in micrometres (450 gives 0.45u).
pub fn micrometres(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let nm = nm.unsigned_abs();
    let (whole, fraction) = (nm / 1000, nm % 1000);
    if fraction == 0 {
        format!("{sign}{whole}u")
    } else {
        let digits = format!("{fraction:03}");
        format!("{sign}{whole}.{}u", digits.trim_end_matches('0'))
    }
}

/// A SPICE number with an optional scale suffix (1u, 0.45u, 1e-6, 450n) as whole nanometres.
pub fn parse_nm(text: &str) -> std::result::Result<i64, String> {
    let lower = text.to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let mut at = 0;

    // mantissa
    let mut digits = String::new();
    let mut fraction_digits: i64 = 0;
    let mut seen_point = false;
    while at < bytes.len() && (bytes[at].is_ascii_digit() || (bytes[at] == b'.' && !seen_point)) {
        if bytes[at] == b'.' {
            seen_point = true;
        } else {
            digits.push(bytes[at] as char);
            if seen_point {
                fraction_digits += 1;
            }
        }
        at += 1;
    }
    if digits.is_empty() {
        return Err(format!("{text} is not a number"));
    }

    // exponent
    let mut exponent: i64 = 0;
    if at < bytes.len() && bytes[at] == b'e' {
        let mut end = at + 1;
        if end < bytes.len() && (bytes[end] == b'+' || bytes[end] == b'-') {
            end += 1;
        }
        let start_digits = end;
        while end < bytes.len() && bytes[end].is_ascii_digit() {
            end += 1;
        }
        if end == start_digits || end - start_digits > 3 {
            return Err(format!("{text} has a garbled exponent"));
        }
        exponent = lower[at + 1..end]
            .parse()
            .map_err(|_| format!("{text} has a garbled exponent"))?;
        at = end;
    }

    // scale suffix
    let suffix = &lower[at..];
    let scale: i64 = match suffix {
        "" => 0,
        "t" => 12,
        "g" => 9,
        "meg" => 6,
        "k" => 3,
        "m" => -3,
        "u" => -6,
        "n" => -9,
        "p" => -12,
        "f" => -15,
        _ => return Err(format!("{text} has an unknown suffix {suffix}")),
    };

    let significant = digits.trim_start_matches('0');
    if significant.is_empty() {
        return Ok(0);
    }
    if significant.len() > 30 {
        return Err(format!("{text} has too many digits"));
    }
    let mantissa: i128 = significant.parse().map_err(|_| format!("{text} is not a number"))?;
    let power = exponent + scale + 9 - fraction_digits;
    let too_large = || format!("{text} is too large");
    let nm = if power >= 0 {
        let factor = 10i128
            .checked_pow(u32::try_from(power).map_err(|_| too_large())?)
            .ok_or_else(too_large)?;
        mantissa.checked_mul(factor).ok_or_else(too_large)?
    } else {
        let divisor = u32::try_from(-power).ok().and_then(|p| 10i128.checked_pow(p));
        match divisor {
            Some(divisor) if mantissa % divisor == 0 => mantissa / divisor,
            _ => return Err(format!("{text} is not a whole number of nm")),
        }
    };
    i64::try_from(nm).map_err(|_| too_large())
}
